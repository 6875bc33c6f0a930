"""Transistor topologies of the SOMNI near-threshold cell set (one source of truth).

Every cell is a list of devices (name, polarity, drain, gate, source) between the rails
VDD / VSS; nMOS bodies on VSS, pMOS bodies on VDD.  Every nMOS of a cell gets the cell's
width Wn, every pMOS its width Wp (one P/N ratio per cell, set by sizing.py).  The xschem
schematics (xschem.py), the SPICE used by the sizing sweeps, and the layouts are all
generated from these lists, so they cannot drift apart.

Devices: nfet_01v8_lvt and pfet_01v8_lvt, both at L = LEN (0.35 um: the pfet's minimum;
a short nfet has a higher Vth from its halo implants, docs/hand_analysis.md section 1).
"""
from __future__ import annotations

from dataclasses import dataclass

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"
LEN = 0.35          # um, both devices
WMIN = 0.42         # um, narrowest device (kit model bin, blocks/devices/bench.WMIN)


@dataclass(frozen=True)
class Dev:
    name: str
    pol: str        # "n" | "p"
    d: str
    g: str
    s: str
    grp: str = "core"   # "out": the DFF's slave pass gate, sized on its own ratio


@dataclass(frozen=True)
class Topo:
    name: str
    inputs: tuple[str, ...]
    output: str
    devs: tuple[Dev, ...]
    # input that the FO4 sizing sweep switches, and the level of every other input
    # (non-controlling) so that the cell inverts that input
    switch: str = "A"
    side: tuple[tuple[str, int], ...] = ()
    seq: bool = False

    @property
    def pins(self) -> list[str]:
        return list(self.inputs) + [self.output, "VDD", "VSS"]

    def logic(self, v: dict[str, int]) -> int:
        return LOGIC[self.name](v)


def _d(spec: str) -> tuple[Dev, ...]:
    out = []
    for line in spec.strip().splitlines():
        n, p, d, g, s, *grp = line.split()
        out.append(Dev(n, p, d, g, s, *grp))
    return tuple(out)


TOPOS: dict[str, Topo] = {
    "inv": Topo("inv", ("A",), "Y", _d("""
        MN n Y A VSS
        MP p Y A VDD""")),
    "nand2": Topo("nand2", ("A", "B"), "Y", _d("""
        MNA n Y A n1
        MNB n n1 B VSS
        MPA p Y A VDD
        MPB p Y B VDD"""), side=(("B", 1),)),
    "nor2": Topo("nor2", ("A", "B"), "Y", _d("""
        MNA n Y A VSS
        MNB n Y B VSS
        MPB p p1 B VDD
        MPA p Y A p1"""), side=(("B", 0),)),
    # Y = !((A1 | A2) & B)
    "oai21": Topo("oai21", ("A1", "A2", "B"), "Y", _d("""
        MNB n Y B n1
        MNA1 n n1 A1 VSS
        MNA2 n n1 A2 VSS
        MPA1 p p1 A1 VDD
        MPA2 p Y A2 p1
        MPB p Y B VDD"""), switch="A1", side=(("A2", 0), ("B", 1))),
    # Y = !((A1 & A2) | (B1 & B2))
    "aoi22": Topo("aoi22", ("A1", "A2", "B1", "B2"), "Y", _d("""
        MNA1 n Y A1 n1
        MNA2 n n1 A2 VSS
        MNB1 n Y B1 n2
        MNB2 n n2 B2 VSS
        MPA1 p p1 A1 VDD
        MPA2 p p1 A2 VDD
        MPB1 p Y B1 p1
        MPB2 p Y B2 p1"""), switch="A1", side=(("A2", 1), ("B1", 0), ("B2", 0))),
    # Positive-edge master-slave D flip-flop, active-low asynchronous reset RN.
    # Local clocks: cb = !CLK, cc = !cb.  Master transparent while CLK = 0 (TG1), holds while
    # CLK = 1 (TG2 feedback); slave transparent while CLK = 1 (TG3), holds while CLK = 0 (TG4).
    # The slave pass gate TG3 (MNT3/MPT3, group "out") has its own P/N ratio: one ratio for all 24
    # devices cannot equalise clock-to-Q rise and fall (rise stays 6-30 % faster for any ratio, and
    # so it does when only the output inverter is varied); Q falls when TG3 passes mb = 1 to sa,
    # which its pMOS does, so a wider TG3 pMOS balances the two edges.
    # Reset: the master's forward NAND forces mb = 1, the slave's feedback NAND forces sa = 1,
    # so Q = !sa = 0 in either clock phase.
    "dff": Topo("dff", ("D", "CLK", "RN"), "Q", _d("""
        MNC1 n cb CLK VSS
        MPC1 p cb CLK VDD
        MNC2 n cc cb VSS
        MPC2 p cc cb VDD
        MNT1 n D cb ma
        MPT1 p D cc ma
        MNM1 n mb ma x1
        MNM2 n x1 RN VSS
        MPM1 p mb ma VDD
        MPM2 p mb RN VDD
        MNM3 n mf mb VSS
        MPM3 p mf mb VDD
        MNT2 n mf cc ma
        MPT2 p mf cb ma
        MNT3 n mb cc sa out
        MPT3 p mb cb sa out
        MNS1 n Q sa VSS
        MPS1 p Q sa VDD
        MNS2 n sf Q x2
        MNS3 n x2 RN VSS
        MPS2 p sf Q VDD
        MPS3 p sf RN VDD
        MNT4 n sf cb sa
        MPT4 p sf cc sa"""), switch="CLK", seq=True),
}

LOGIC = {
    "inv": lambda v: 1 - v["A"],
    "nand2": lambda v: 1 - (v["A"] & v["B"]),
    "nor2": lambda v: 1 - (v["A"] | v["B"]),
    "oai21": lambda v: 1 - ((v["A1"] | v["A2"]) & v["B"]),
    "aoi22": lambda v: 1 - ((v["A1"] & v["A2"]) | (v["B1"] & v["B2"])),
}

COMB = ("inv", "nand2", "nor2", "oai21", "aoi22")
DRIVES = (1, 2)


def widths(ratio: float, wmin: float = WMIN) -> tuple[float, float]:
    """(Wn, Wp) per device of a cell with Wp/Wn = ratio: the narrower device at wmin, rounded
    to the 5 nm layout grid (um).  Drive strength Xn is n parallel copies (m = n) of each device,
    so the ratio and the FO4 behaviour carry over exactly from X1."""
    wn = max(wmin, wmin / ratio)
    wp = ratio * wn
    g = lambda w: round(round(w / 0.005) * 0.005, 3)
    return g(wn), g(wp)


def cell_name(topo: str, drive: int = 1) -> str:
    return f"somni_{topo}_x{drive}"


def dev_width(dv: Dev, wn: float, wp: float, out: tuple[float, float] | None = None) -> float:
    """Width of one device: the cell's Wn / Wp, or the output group's (DFF) if given."""
    if dv.grp == "out" and out is not None:
        return out[0] if dv.pol == "n" else out[1]
    return wn if dv.pol == "n" else wp


def subckt(topo: str, wn: float, wp: float, name: str | None = None, mult: int = 1,
           out: tuple[float, float] | None = None) -> str:
    """Plain SPICE subcircuit of a topology (used by the sizing sweeps, which vary Wp/Wn;
    the cells proper are netlisted by xschem from the generated schematics).  Diffusion area and
    perimeter follow the kit xschem symbol's default (0.29 um of diffusion each side, nf = 1)."""
    t = TOPOS[topo]
    name = name or topo
    lines = [f".subckt {name} {' '.join(t.pins)}"]
    for dv in t.devs:
        model, b = (NMOS, "VSS") if dv.pol == "n" else (PMOS, "VDD")
        w = dev_width(dv, wn, wp, out)
        lines.append(f"X{dv.name} {dv.d} {dv.g} {dv.s} {b} sky130_fd_pr__{model} w={w:.4f} l={LEN} m={mult}"
                     f" ad={0.29 * w:.4f} as={0.29 * w:.4f} pd={2 * (w + 0.29):.4f} ps={2 * (w + 0.29):.4f}")
    lines.append(".ends")
    return "\n".join(lines)
