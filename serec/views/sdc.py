"""The SDC a block's STA runs with, from the rule table: the sign-off constants of SPEC (period
1 / signoff.pc_freq_mhz, PC's waveform, uncertainty, input delay, output load, the corner's
derate, the limits) and the table's clocking for the other power clocks.

Each power clock's rising edge is the start of its ramp and its falling edge its peak; the
clock transition given to STA is the ramp's, between the library's slew thresholds, which is
the index of every I-ECRL table. A block output is "valid at the peak" of the clock of the
cell that drives it: an output delay of 0 against that clock's falling edge. An input's data
arrives at PC's rising edge and is used on the ramp that edge starts (a zero-cycle path), so its
hold check is moved back one cycle.
"""
from __future__ import annotations

from ..sim import clocks as clk


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def sdc(r, corner: str, outputs: dict[str, str], inputs: list[str], freq: float | None = None,
        gate_outputs=()) -> str:
    """outputs: port -> power clock of its driver (its peak is the output's deadline; None: the
    port only carries the output load); inputs: the
    data ports (their delay is from PC's rising edge). freq defaults to signoff.pc_freq_mhz.
    gate_outputs: the output pins (inst/pin) of the block's I-ECRL cells. A data input has settled
    when PC's ramp starts, as a flip-flop's output set in the valley has: the I-ECRL gate that reads
    it puts its output out by its own clock arc, which STA times from PC, while its through arcs
    are the lag a gate adds to an input rising with the ramp, one row a ramp, and an input's step
    read them below the fastest ramp characterized (demo3ff's G0B -> g8i took 23.8 ns there). So no
    path runs from a data input through an I-ECRL output (set_false_path -through); its checks at
    the gates' inputs, and paths through CMOS cells alone, stay."""
    c = r.corner(corner)
    freq = freq or r.signoff("pc_freq_mhz") * 1e6
    T = 1e9 / freq
    slew = tuple(p / 100 for p in r.char("slew_pct"))
    out = [f"# serec SDC, corner {corner}: power clocks at {freq / 1e6:g} MHz (rule table sdc.*, clocking, char.*)"]
    for name in r.clocks:
        w = r.clock(name)
        edges = f"{_fmt(clk.rise_time(w, 0, T))} {_fmt(clk.peak_time(w, 0, T))}"
        out.append(f"create_clock -name {name} -period {_fmt(T)} -waveform {{{edges}}} [get_ports {name}]")
        out.append(f"set_clock_transition {_fmt(clk.transition(w, T, slew))} [get_clocks {name}]")
    out.append(f"set_clock_uncertainty {_fmt(r.sdc('clock_uncertainty_ns'))} [all_clocks]")
    for p in inputs:
        out.append(f"set_input_delay {_fmt(r.sdc('input_delay_ns'))} -clock PC [get_ports {p}]")
    if inputs and gate_outputs:
        out.append(f"set_false_path -from [get_ports {{{' '.join(inputs)}}}] -through [get_pins {{{' '.join(gate_outputs)}}}]")
    if inputs:
        # an input that changes at PC's rising edge is the data of that very ramp (a gate samples
        # it on the ramp it starts): its change is no hold violation of the cycle before, so the
        # hold check goes back one cycle; setup stays against the next edge and the peak
        out.append(f"set_multicycle_path -hold 1 -from [get_ports {{{' '.join(inputs)}}}]")
    for p, clock in outputs.items():
        out.append(f"set_load {_fmt(r.sdc('output_load_ff') / 1000)} [get_ports {p}]")
        if clock:
            out.append(f"set_output_delay 0 -clock {clock} -clock_fall [get_ports {p}]")
    out.append(f"set_max_fanout {r.char('max_fanout')} [current_design]")
    out.append(f"set_max_capacitance {_fmt(r.char('max_capacitance_ff') / 1000)} [current_design]")
    d = c["derate"]
    if d != "none":
        out.append(f"set_timing_derate -early {_fmt(d['early'])}")
        out.append(f"set_timing_derate -late {_fmt(d['late'])}")
    return "\n".join(out) + "\n"
