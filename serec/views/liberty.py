"""The Liberty view: one library per corner from the characterization figures (serec.sim.char).

Units: ns, pF, V, pJ (internal energy, voltage_unit^2 x capacitive_load_unit), nW (leakage).
Thresholds are the sign-off level: a rail has arrived when it reaches level_high and gone when it
falls below it again (an I-ECRL rail falls back only to about |Vtp|); the power-clock pins are
taken at the edges the SDC names (the start of the ramp, the peak), which is what every clock
figure is measured from. The header comment states the timing model.
"""
from __future__ import annotations

from pathlib import Path

from ..cells import TOPOLOGIES
from ..cells import logic as logicmod

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9

MODEL = """\
Timing model (serec, README "Liberty"). A power clock (PC, PC2) is a clock pin. Its rising edge
is the start of its ramp and its falling edge its peak, as the SDC states them; every figure
related to a clock is measured from those instants. A rising data rail has arrived when it crosses
{arrive:g} % of the peak (the rising thresholds: gates on one ramp decide one after another near half
the swing, and each adds its lag there); a rail has gone when it falls below signoff.level_high
({high:g} V, the falling thresholds).
I-ECRL outputs: rising_edge arc from their clock (the output arrived after the start of the ramp,
inputs set before it; the worst input vector), falling_edge arc (the output returning with the
clock after its peak). A rising transition is the clock's own ramp ({slew_lo:g}-{slew_hi:g} % of it): a
rail rides its clock, and every table of an I-ECRL cell is indexed by that transition, one row per
characterization frequency, so a chain's every stage reads its frequency's row. Gates have
combinational, positive-unate arcs from each input rail to the output rail it raises: the mean lag
a gate adds to a chain of its kind on one ramp (lib/depth.yaml, python3 -m serec.depth),
per frequency and load on every rail, each table with loads of its own: each measured point at its
total load (the load and the next gate's input) and the characterization loads, the line between
two points between them; where the window at a load is earlier than the sign-off load's, at least
the peak's time less that window, so that a gate reading wrong there puts its output after the
peak; one period at a point with no depth. Inputs:
setup_rising against the clock of the first stage (minus the window: the latest arrival after the
ramp starts that the chains allow at the sign-off load, halfway between the latest input a chain
read right and the earliest it read wrong), setup_falling, the same window against the peak (a
path launched on the same edge: gate to gate on one clock, in the same cycle), and hold_rising
(the earliest fall with every output still right at its clock's peak). So STA adds a lag for every gate of a chain and fails the
chain where its arrival passes the window of the next gate. Internal power on a clock pin: net
energy per cycle (what returns subtracted) at {load:g} fF per output, inputs toggling every cycle,
in rise_power. CMOS cells: ordinary combinational arcs. Tap and fill cells: area and supplies
only (dont_use, dont_touch)."""


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def _row(vs) -> str:
    return '"' + ", ".join(_fmt(v) for v in vs) + '"'


def _table(kind: str, tmpl: str, rows, scale: float, index_1=None, ind: str = "", index_2=None) -> list[str]:
    """A table group; rows[i][j] (index_1 x index_2) or a 1-D list, scaled to library units;
    index_1, when the table gives its own, is a transition in seconds; index_2, when it gives its
    own, a load in fF."""
    out = [f"{ind}{kind} ({tmpl}) {{"]
    if index_1 is not None:
        out.append(f"{ind}  index_1 ({_row([t * NS for t in index_1])});")
    if index_2 is not None:
        # ten digits: a breakpoint at a load plus a printed pin capacitance (serec.views.depth.arcs_ns)
        # must stand where OpenSTA's load, the net's load plus that capacitance, falls
        out.append(f"{ind}  index_2 (\"{', '.join(f'{c * 1e-15 * PF:.10g}' for c in index_2)}\");")
    if rows and isinstance(rows[0], list):
        out.append(f"{ind}  values ( \\")
        out += [f"{ind}    {_row([v * scale for v in r])}{', ' if k < len(rows) - 1 else ''}\\" for k, r in enumerate(rows)]
        out.append(f"{ind}  );")
    else:
        out.append(f"{ind}  values ({_row([v * scale for v in rows])});")
    return out + [f"{ind}}}"]


def _rising(idx: list[float], rows: list) -> tuple[list[float], list]:
    """Rows re-ordered so index_1 rises (a faster clock has a shorter transition)."""
    order = sorted(range(len(idx)), key=lambda i: idx[i])
    return [idx[i] for i in order], [rows[i] for i in order]


def rail_function(expr: str, true_inputs: tuple[str, ...], want: int) -> str:
    """The rail that is high when `expr` equals `want`, as a sum of products of input rails."""
    terms = []
    for v in logicmod.vectors(true_inputs):
        if logicmod.evaluate(expr, v) == want:
            terms.append(" & ".join(p if v[p] else p + "B" for p in true_inputs))
    return " | ".join(f"({t})" for t in terms) if len(terms) > 1 else terms[0]


def _pg(ind: str) -> list[str]:
    return [f'{ind}pg_pin ({p}) {{ voltage_name : {v}; pg_type : {t}; }}'
            for p, v, t in (("VPWR", "VPWR", "primary_power"), ("VGND", "VGND", "primary_ground"),
                            ("VPB", "VPWR", "nwell"), ("VNB", "VGND", "pwell"))]


def _iecrl(f: dict, limits: dict) -> list[str]:
    topo = TOPOLOGIES[f["cell"]]
    ind = "    "
    out = [f"  cell ({topo.name}) {{", f"{ind}area : {_fmt(f['area'])};",
           f"{ind}cell_leakage_power : {_fmt(f['leakage'] * NW)};", *_pg(ind)]
    if topo.sequential:
        out.append(f'{ind}ff (IQ, IQN) {{ clocked_on : "{topo.stages[-1].clock}"; next_state : "{topo.true_inputs[0]}"; }}')
    used = {s.clock for s in topo.stages}
    for clock in ("PC", "PC2"):
        tr, e = _rising(f["clock_tr"][clock], f["energy"][clock])
        out += [f"{ind}pin ({clock}) {{", f"{ind}  direction : input;", f"{ind}  capacitance : {_fmt(f['cap'][clock] * PF)};"]
        if clock in used:
            out += [f"{ind}  clock : true;", f"{ind}  internal_power () {{",
                    *_table("rise_power", "serec_clock_power", e, PJ, tr, ind + "    "),
                    *_table("fall_power", "serec_clock_power", [0.0] * len(e), PJ, tr, ind + "    "),
                    f"{ind}  }}"]
        out.append(f"{ind}}}")
    for p in topo.inputs:
        c = f["constraints"][p]
        tr = f["clock_tr"][c["clock"]]
        out += [f"{ind}pin ({p}) {{", f"{ind}  direction : input;", f"{ind}  capacitance : {_fmt(f['cap'][p] * PF)};"]
        for tt, kind in (("setup_rising", "rise_constraint"), ("hold_rising", "fall_constraint"),
                         ("setup_falling", "rise_constraint")):
            idx, vals = _rising(tr, c[tt])
            out += [f"{ind}  timing () {{", f'{ind}    related_pin : "{c["clock"]}";', f"{ind}    timing_type : {tt};",
                    *_table(kind, "serec_clock", vals, NS, idx, ind + "    "), f"{ind}  }}"]
        out.append(f"{ind}}}")
    for o in topo.outputs:
        a = f["clock_arcs"][o]
        y = o[:-1] if o.endswith("B") and o[:-1] in topo.outputs else o
        fn = "IQ" if topo.sequential and o == y else "IQN" if topo.sequential else \
            rail_function(topo.logic[y], topo.true_inputs, int(o == y))
        tr = f["clock_tr"][a["clock"]]
        out += [f"{ind}pin ({o}) {{", f"{ind}  direction : output;", f'{ind}  function : "{fn}";',
                f"{ind}  max_capacitance : {_fmt(limits['max_capacitance'] * PF)};", f"{ind}  max_fanout : {limits['max_fanout']};"]
        for tt, d, t in (("rising_edge", ("cell_rise", "rise"), ("rise_transition", "rise_tr")),
                         ("falling_edge", ("cell_fall", "fall"), ("fall_transition", "fall_tr"))):
            out += [f"{ind}  timing () {{", f'{ind}    related_pin : "{a["clock"]}";', f"{ind}    timing_type : {tt};"]
            for kind, key in (d, t):
                idx, rows = _rising(tr, a[key])
                out += _table(kind, "serec_clock_load", rows, NS, idx, ind + "    ")
            out.append(f"{ind}  }}")
        for arc in f["data_arcs"].values():
            if arc["output"] != o:
                continue
            out += [f"{ind}  timing () {{", f'{ind}    related_pin : "{arc["related"]}";',
                    f"{ind}    timing_sense : positive_unate;", f"{ind}    timing_type : combinational;"]
            for kind, key in (("cell_rise", "rise"), ("rise_transition", "rise_tr")):
                idx, rows = _rising(arc["in_tr"], arc[key])
                out += _table(kind, "serec_clock_load", rows, NS, idx, ind + "    ", arc["loads_ff"])
            out.append(f"{ind}  }}")
        out.append(f"{ind}}}")
    return out + ["  }"]


def _physical(f: dict, limits: dict) -> list[str]:
    """A cell without devices (tap, fill): its area and supplies, no pins, kept out of synthesis and
    untouched by optimisation, so a flow can read one Liberty per corner for every cell it places."""
    ind = "    "
    return [f"  cell ({f['cell']}) {{", f"{ind}area : {_fmt(f['area'])};", f"{ind}dont_touch : true;",
            f"{ind}dont_use : true;", f"{ind}cell_leakage_power : 0;", *_pg(ind), "  }"]


def _cmos(f: dict, limits: dict) -> list[str]:
    topo = TOPOLOGIES[f["cell"]]
    ind = "    "
    out = [f"  cell ({topo.name}) {{", f"{ind}area : {_fmt(f['area'])};",
           f"{ind}cell_leakage_power : {_fmt(f['leakage'] * NW)};", *_pg(ind)]
    for clock in ("PC", "PC2"):
        out.append(f"{ind}pin ({clock}) {{ direction : input; capacitance : {_fmt(f['cap'][clock] * PF)}; }}")
    if f["kind"] == "tie":
        for o, fn in (("HI", "1"), ("LO", "0")):
            out.append(f'{ind}pin ({o}) {{ direction : output; function : "{fn}"; }}')
        return out + ["  }"]
    a, y = f["related"], f["output"]
    out += [f"{ind}pin ({a}) {{ direction : input; capacitance : {_fmt(f['cap'][a] * PF)}; }}",
            f"{ind}pin ({y}) {{", f"{ind}  direction : output;", f'{ind}  function : "{topo.logic[y]}";',
            f"{ind}  max_capacitance : {_fmt(limits['max_capacitance'] * PF)};", f"{ind}  max_fanout : {limits['max_fanout']};",
            f"{ind}  timing () {{", f'{ind}    related_pin : "{a}";', f"{ind}    timing_sense : {f['sense']};",
            f"{ind}    timing_type : combinational;"]
    for kind, key in (("cell_rise", "rise"), ("rise_transition", "rise_tr"), ("cell_fall", "fall"), ("fall_transition", "fall_tr")):
        out += _table(kind, "serec_cmos_load", f[key], NS, None, ind + "    ")
    out += [f"{ind}  }}", f"{ind}  internal_power () {{", f'{ind}    related_pin : "{a}";',
            *_table("rise_power", "serec_cmos_power", f["rise_energy"], PJ, None, ind + "    "),
            *_table("fall_power", "serec_cmos_power", f["fall_energy"], PJ, None, ind + "    "),
            f"{ind}  }}", f"{ind}}}"]
    return out + ["  }"]


def depth_lines(corner: str, figs: list[dict], dep: dict, r) -> list[str]:
    """The header's depth table: each I-ECRL gate's deepest chain after an input iecrl_buf that
    reads right, per characterization frequency (lib/depth.yaml)."""
    from . import depth
    gates = [f["cell"] for f in figs if f["kind"] == "iecrl" and not TOPOLOGIES[f["cell"]].sequential]
    freqs = " / ".join(f"{f:g}" for f in dep["freqs_mhz"])
    made = ", ".join(depth.commits(dep)) or "no commit recorded"
    out = [f"Depth on one ramp (lib/depth.yaml, python3 -m serec.depth measure; its runs made at {made}): the most gates of",
           f"one kind after an input iecrl_buf, all on PC, that read right at {freqs} MHz, "
           f"{dep['signoff_load_ff']:g} fF on every rail:"]
    out += [f"  {c}: {' / '.join(str(n) for n in depth.depths(dep, c, corner))}" for c in gates]
    skipped = depth.unmeasured_loads(dep)
    if skipped:
        out += [f"Chains not measured at {', '.join(f'{x:g}' for x in skipped)} fF (null in lib/depth.yaml): a load lighter",
                "than the lightest measured takes that point's arc; one between two measured is on the line between them."]
    wrong = sorted({(f, ld) for c in dep["cells"].values() for p in c.get(corner, {}).get("pins", {}).values()
                    for f, ld in p.get("head_wrong") or []})
    if wrong:
        out += ["Through arcs written one full period where the chains' input iecrl_buf read wrong (its rail carrying the",
                "load and the first gate's input): " + ", ".join(f"{f:g} MHz {ld:g} fF" for f, ld in wrong) + "."]
    return out


def library(corner: dict, figs: list[dict], r, dep: dict) -> str:
    """The Liberty text of one corner from the cells' figures (serec.sim.char, with the chains'
    added: serec.views.depth.into_figures), in the order given; `dep` the depth data (lib/depth.yaml)."""
    name = Path(corner["liberty"]).stem
    ch = r.char
    vdd = corner["vpwr"]
    limits = {"max_capacitance": ch("max_capacitance_ff") * 1e-15, "max_fanout": ch("max_fanout")}
    lo, hi = ch("slew_pct")
    flo, fhi = ch("slew_fall_pct")
    rise_pct = r.char("arrival_pct")
    fall_pct = 100 * r.signoff("level_high") / corner["pc_peak"]
    loads = [c * 1e-15 for c in ch("loads_ff")]
    iecrl = next(f for f in figs if f["kind"] == "iecrl")
    tr = sorted(iecrl["clock_tr"]["PC"])
    oc = f"{corner['name']}_{corner['temp']:03d}C_{str(vdd).replace('.', 'v')}"
    text = MODEL.format(high=r.signoff("level_high"), arrive=rise_pct, slew_lo=lo, slew_hi=hi,
                        load=r.signoff("load_ff"))
    out = ["/*", f" * {name}: serec I-ECRL cells for sky130A, corner {corner['name']} ({corner['models']} models, "
           f"{corner['temp']} C, VPWR and power-clock peak {vdd} V),",
           " * characterized by serec char (ngspice on the Magic R+C extraction, style " + corner["magic_ext"] + ").",
           " *", *[" * " + ln for ln in text.splitlines()],
           " *", *[" * " + ln for ln in depth_lines(corner["name"], figs, dep, r)],
           " *", " * Points no path can meet (STA finds them late at any clock): an output not reaching 90 % of",
           " * the peak before its read is written a full period late (each line: the output's lowest level",
           " * at its read over the vectors that were late there, and 90 % of the peak); an input with which",
           " * the cell is wrong however it comes has a setup and a hold of a full period: "
           + ("none." if not any(f.get("late") for f in figs) else ""),
           *[f" *   {f['cell']}: {p}" for f in figs for p in dict.fromkeys(f.get("late", []))], " */",
           f"library ({name}) {{",
           "  delay_model : table_lookup;",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
           "  nom_process : 1;", f"  nom_temperature : {corner['temp']};", f"  nom_voltage : {_fmt(vdd)};",
           f"  operating_conditions ({oc}) {{ process : 1; temperature : {corner['temp']}; voltage : {_fmt(vdd)}; }}",
           f"  default_operating_conditions : {oc};",
           f"  voltage_map (VPWR, {_fmt(vdd)});", "  voltage_map (VGND, 0);",
           f"  input_threshold_pct_rise : {_fmt(rise_pct)};", f"  output_threshold_pct_rise : {_fmt(rise_pct)};",
           f"  input_threshold_pct_fall : {_fmt(fall_pct)};", f"  output_threshold_pct_fall : {_fmt(fall_pct)};",
           f"  slew_lower_threshold_pct_rise : {_fmt(lo)};", f"  slew_upper_threshold_pct_rise : {_fmt(hi)};",
           f"  slew_lower_threshold_pct_fall : {_fmt(flo)};", f"  slew_upper_threshold_pct_fall : {_fmt(fhi)};",
           "  slew_derate_from_library : 1;",
           f"  default_max_fanout : {ch('max_fanout')};", "  default_fanout_load : 1;",
           "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
           "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0;",
           "  lu_table_template (serec_clock_load) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_row([t * NS for t in tr])});",
           f"    index_2 ({_row([c * PF for c in loads])});", "  }",
           "  lu_table_template (serec_clock) {", "    variable_1 : related_pin_transition;",
           f"    index_1 ({_row([t * NS for t in tr])});", "  }",
           "  power_lut_template (serec_clock_power) {", "    variable_1 : input_transition_time;",
           f"    index_1 ({_row([t * NS for t in tr])});", "  }",
           "  lu_table_template (serec_cmos_load) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_row([s for s in ch('cmos_slews_ns')])});", f"    index_2 ({_row([c * PF for c in loads])});", "  }",
           "  power_lut_template (serec_cmos_power) {", "    variable_1 : input_transition_time;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_row([s for s in ch('cmos_slews_ns')])});", f"    index_2 ({_row([c * PF for c in loads])});", "  }"]
    for f in figs:
        out += {"iecrl": _iecrl, "physical": _physical}.get(f["kind"], _cmos)(f, limits)
    return "\n".join(out + ["}", ""])
