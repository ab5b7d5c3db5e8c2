"""Benches of the static CMOS cells: the inverter's switching point and delays, the tie's levels
under a DC load. Each function runs ONE ngspice session (one thread) at one corner on any netlist
file holding the cell's subcircuit (the hand schematic, or a Magic extraction with R and C) and
returns its figures; `judge_*` hold them to the windows of cmos_limits.yaml beside this file.

Wiring, by port name: VPWR and VPB on the corner's VPWR, VGND and VNB on ground, the power-clock
tracks PC/PC2 (unused by CMOS cells) on ground; an unknown port is an error.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from .. import kit
from ..signoff.magic import subckt_ports
from . import ngspice
from .bench import RAILS

LIMITS = Path(__file__).with_name("cmos_limits.yaml")
WIRE = {**RAILS, "PC": "0", "PC2": "0", "A": "a", "Y": "y", "HI": "hi", "LO": "lo"}


def limits(path: Path = LIMITS) -> dict:
    return yaml.safe_load(Path(path).read_text())


def _deck(netlist: Path, cell: str, corner: dict, title: str, body: list[str]) -> str:
    ports = subckt_ports(netlist, cell)
    missing = [p for p in ports if p not in WIRE]
    if missing:
        raise ValueError(f"{cell}: ports {missing} have no connection in the CMOS bench")
    return "\n".join([
        f"* {cell} at {corner['name']} ({corner['models']}, {corner['temp']} C, VPWR {corner['vpwr']} V): {title}",
        kit.fet_models(corner['models']),
        f".include {Path(netlist).resolve()}",
        ".option num_threads=1",
        f".temp {corner['temp']}",
        f"Vvpwr vpwr 0 {corner['vpwr']}",
        f"Xdut {' '.join(WIRE[p] for p in ports)} {cell}",
        *body, ".end", ""])


def _run(deck: str, name: str, workdir: Path, want: list[str]) -> dict[str, float]:
    """One ngspice session in workdir; the values of the `want` measurements."""
    return ngspice.run(ngspice.write(deck, workdir, name), want)


def switching_point(netlist: Path, corner: dict, workdir: Path, cell: str = "cmos_inv") -> dict:
    """DC transfer curve: A swept 0..VPWR in 1 mV steps; vm = the input where Y = A (V)."""
    v = corner["vpwr"]
    body = ["Va a 0 0", f".dc Va 0 {v} 1m", ".meas dc vm WHEN v(y)=v(a)"]
    got = _run(_deck(netlist, cell, corner, "VTC", body), f"{cell}_vtc_{corner['name']}", workdir, ["vm"])
    return {"vm": got["vm"], "vpwr": v}


def delays(netlist: Path, corner: dict, workdir: Path, load_ff: float, ramp_ps: float,
           cell: str = "cmos_inv") -> dict:
    """A rises then falls, each a linear ramp of ramp_ps (0..100 %); Y carries load_ff.
    tphl: 50 % of A rising to 50 % of Y falling; tplh: 50 % of A falling to 50 % of Y rising;
    tp: the larger of the two. Seconds."""
    v, r = corner["vpwr"], ramp_ps * 1e-12
    t1, t2 = 200e-12, 1200e-12            # the edges, each 1 ns after the last has settled
    body = [f"Va a 0 PWL(0 0 {t1:g} 0 {t1 + r:g} {v} {t2:g} {v} {t2 + r:g} 0)",
            f"Cy y 0 {load_ff}f",
            f".tran 0.1p {t2 + 1000e-12:g}",
            f".meas tran tphl TRIG v(a) VAL={v / 2} RISE=1 TARG v(y) VAL={v / 2} FALL=1",
            f".meas tran tplh TRIG v(a) VAL={v / 2} FALL=1 TARG v(y) VAL={v / 2} RISE=1"]
    got = _run(_deck(netlist, cell, corner, f"delays at {load_ff} fF, {ramp_ps} ps input ramps", body),
               f"{cell}_delay_{corner['name']}", workdir, ["tphl", "tplh"])
    return {**got, "tp": max(got.values()), "load_ff": load_ff, "ramp_ps": ramp_ps}


def tie_levels(netlist: Path, corner: dict, workdir: Path, load_ua: float, cell: str = "tie") -> dict:
    """A load drawn from HI to ground and the same pushed into LO from VPWR, both ramped together
    from 0 to load_ua over 1 us and held 1 us (slow: quasi-static); hi = the lowest HI and lo =
    the highest LO over the run (V). The run starts from the unloaded operating point in the
    cell's own state (.nodeset HI high, LO low): unloaded, the other state is held by leakage only
    and a DC solver may pick it (it did on an extracted tie); the transient then keeps the state."""
    body = [f".nodeset v(hi)={corner['vpwr']} v(lo)=0",
            f"Vload ctl 0 PWL(0 0 1u {load_ua} 2u {load_ua})",     # 1 V on ctl = 1 uA in each load
            "Ghi hi 0 ctl 0 1e-6", "Glo vpwr lo ctl 0 1e-6",
            ".tran 10n 2u",
            ".meas tran hi MIN v(hi)", ".meas tran lo MAX v(lo)"]
    got = _run(_deck(netlist, cell, corner, f"levels under {load_ua} uA", body),
               f"{cell}_levels_{corner['name']}", workdir, ["hi", "lo"])
    return {**got, "vpwr": corner["vpwr"], "load_ua": load_ua}


def judge_switching_point(fig: dict, lim: dict) -> list[str]:
    off, w = fig["vm"] - fig["vpwr"] / 2, lim["inverter"]["vm_window_v"]
    return [] if abs(off) <= w else [f"switching point {fig['vm']:.4f} V is {off * 1e3:+.1f} mV from VPWR/2 (window +-{w * 1e3:g} mV)"]


def judge_delays(fig: dict, lim: dict) -> list[str]:
    cap = lim["inverter"]["delay_max_ps"] * 1e-12
    return [f"{k} {fig[k] * 1e12:.2f} ps > {cap * 1e12:g} ps" for k in ("tplh", "tphl") if fig[k] > cap]


def judge_tie(fig: dict, lim: dict) -> list[str]:
    drop, lo = lim["tie"]["hi_drop_max_v"], lim["tie"]["lo_max_v"]
    out = []
    if fig["hi"] < fig["vpwr"] - drop:
        out.append(f"HI {fig['hi']:.4f} V < VPWR - {drop} V under {fig['load_ua']} uA")
    if fig["lo"] > lo:
        out.append(f"LO {fig['lo']:.4f} V > {lo} V under {fig['load_ua']} uA")
    return out


def check_inverter(netlist: Path, corner: dict, workdir: Path, load_ff: float, lim: dict | None = None) -> dict:
    """Switching point and delays at one corner (two sessions), with the failures against `lim`."""
    lim = lim or limits()
    vtc = switching_point(netlist, corner, workdir)
    d = delays(netlist, corner, workdir, load_ff, lim["inverter"]["ramp_ps"])
    return {**vtc, **d, "failures": judge_switching_point(vtc, lim) + judge_delays(d, lim)}


def check_tie(netlist: Path, corner: dict, workdir: Path, lim: dict | None = None) -> dict:
    lim = lim or limits()
    fig = tie_levels(netlist, corner, workdir, lim["tie"]["load_ua"])
    return {**fig, "failures": judge_tie(fig, lim)}
