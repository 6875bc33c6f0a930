"""Liberty writer for the characterised cell set (project code; one file per condition).

Units: time ns, capacitance pF, voltage V, leakage nW, internal energy pJ (pF x V^2).
Delay tables: index_1 = input_net_transition (ns, 20-80 %), index_2 = total_output_net_capacitance (pF).
Internal energy per output transition excludes the load's C V^2 (drawn from VDD on a rising output).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from somni.sim import Cond

from . import netlists
from .topology import TOPOS

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9


def lib_name(cond: Cond) -> str:
    return f"somni_cells_{cond.corner}_{cond.temp:g}C_{cond.vdd:.2f}V".replace(".", "p").replace("-", "m")


def _vals(a: np.ndarray, scale: float) -> str:
    rows = ", \\\n          ".join('"' + ", ".join(f"{x * scale:.6g}" for x in row) + '"' for row in np.atleast_2d(a))
    return f"values ( {rows} );"


def _idx(xs, scale) -> str:
    return '"' + ", ".join(f"{x * scale:.6g}" for x in xs) + '"'


def _table(kind: str, tpl: str, slews, loads, a, scale) -> str:
    return (f"        {kind} ({tpl}) {{\n          index_1 ({_idx(slews, NS)});\n          index_2 ({_idx(loads, PF)});\n"
            f"          {_vals(a, scale)}\n        }}\n")


def _func(topo: str) -> str:
    return {"inv": "!A", "nand2": "!(A&B)", "nor2": "!(A|B)", "oai21": "!((A1|A2)&B)",
            "aoi22": "!((A1&A2)|(B1&B2))"}[topo]


def area_of(cell: str) -> float:
    try:
        from .layout import cell_area
        return cell_area(cell)
    except Exception:   # layout not importable: area from device widths (um2, rough)
        t = TOPOS[netlists.topo_of(cell)]
        return 1.0 * len(t.devs) * 2.0


def _comb_cell(cell: str, r: dict, v: float) -> str:
    topo = netlists.topo_of(cell)
    t = TOPOS[topo]
    leak = r["leak"]
    lk = [x * v * NW for x in leak.values()]
    out = [f"  cell ({cell}) {{\n    area : {area_of(cell):.4f};\n    cell_leakage_power : {np.mean(lk):.6g};\n"]
    for state, i in leak.items():
        when = "&".join((p if b == "1" else f"!{p}") for p, b in zip(t.inputs, state))
        out.append(f'    leakage_power () {{ when : "{when}"; value : {i * v * NW:.6g}; }}\n')
    for a in r["arcs"]:
        out.append(f"    pin ({a.pin}) {{\n      direction : input;\n      capacitance : {a.cin * PF:.6g};\n    }}\n")
    out.append(f'    pin ({t.output}) {{\n      direction : output;\n      function : "{_func(topo)}";\n')
    for a in r["arcs"]:
        loads = np.array(a.loads)
        sides = ", ".join("&".join(p if b else f"!{p}" for p, b in sd.items()) for sd in a.sides)
        out.append(f'      timing () {{\n        /* the worst of the side states {sides} */\n'
                   f'        related_pin : "{a.pin}";\n        timing_sense : negative_unate;\n')
        out.append(_table("cell_rise", "delay_tpl", a.slews, a.loads, a.tplh, NS))
        out.append(_table("rise_transition", "delay_tpl", a.slews, a.loads, a.trise, NS))
        out.append(_table("cell_fall", "delay_tpl", a.slews, a.loads, a.tphl, NS))
        out.append(_table("fall_transition", "delay_tpl", a.slews, a.loads, a.tfall, NS))
        out.append("      }\n")
        e_r = np.maximum(a.e_rise - loads[None, :] * v * v, 0.0)
        e_f = np.maximum(a.e_fall, 0.0)
        out.append(f'      internal_power () {{\n        related_pin : "{a.pin}";\n')
        out.append(_table("rise_power", "energy_tpl", a.slews, a.loads, e_r, PJ))
        out.append(_table("fall_power", "energy_tpl", a.slews, a.loads, e_f, PJ))
        out.append("      }\n")
    out.append("    }\n  }\n")
    return "".join(out)


def _scalar(kind: str, x: float) -> str:
    return f'        {kind} (scalar) {{ values ("{x:.6g}"); }}\n'


def _dff_cell(cell: str, r: dict, v: float) -> str:
    d = r["dff"]
    lk = [x * v * NW for x in d.leak.values()]
    out = [f"  cell ({cell}) {{\n    area : {area_of(cell):.4f};\n    cell_leakage_power : {np.mean(lk):.6g};\n",
           '    ff (IQ, IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n      clear : "!RN";\n    }\n']
    out.append(f"    pin (CLK) {{\n      direction : input;\n      clock : true;\n      capacitance : {d.cin['CLK'] * PF:.6g};\n    }}\n")
    out.append(f"    pin (D) {{\n      direction : input;\n      capacitance : {d.cin['D'] * PF:.6g};\n"
               '      timing () {\n        related_pin : "CLK";\n        timing_type : setup_rising;\n'
               + _scalar("rise_constraint", d.setup_r * NS) + _scalar("fall_constraint", d.setup_f * NS)
               + '      }\n      timing () {\n        related_pin : "CLK";\n        timing_type : hold_rising;\n'
               + _scalar("rise_constraint", d.hold_r * NS) + _scalar("fall_constraint", d.hold_f * NS)
               + "      }\n    }\n")
    out.append(f"    pin (RN) {{\n      direction : input;\n      capacitance : {d.cin['RN'] * PF:.6g};\n    }}\n")
    out.append('    pin (Q) {\n      direction : output;\n      function : "IQ";\n'
               '      timing () {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n        timing_sense : non_unate;\n')
    out.append(_table("cell_rise", "delay_tpl", d.slews, d.loads, d.tcq_r, NS))
    out.append(_table("rise_transition", "delay_tpl", d.slews, d.loads, d.tr, NS))
    out.append(_table("cell_fall", "delay_tpl", d.slews, d.loads, d.tcq_f, NS))
    out.append(_table("fall_transition", "delay_tpl", d.slews, d.loads, d.tf, NS))
    out.append("      }\n")
    out.append('      timing () {\n        related_pin : "RN";\n        timing_type : clear;\n        timing_sense : positive_unate;\n'
               + _scalar("cell_fall", d.t_clear * NS) + _scalar("fall_transition", float(d.tf[1, 1]) * NS) + "      }\n")
    loads = np.array(d.loads)
    out.append('      internal_power () {\n        related_pin : "CLK";\n')
    e = np.maximum(d.e_clk - 0.5 * loads[None, :] * v * v, 0.0)
    out.append(_table("rise_power", "energy_tpl", d.slews, d.loads, e, PJ))
    out.append(_table("fall_power", "energy_tpl", d.slews, d.loads, e, PJ))
    out.append("      }\n    }\n  }\n")
    return "".join(out)


def text(cond: Cond, results: dict) -> str:
    v = cond.vdd
    any_arc = next(iter(r["arcs"][0] for r in results.values() if "arcs" in r), None)
    if any_arc is not None:
        slews, loads = any_arc.slews, any_arc.loads
    else:
        d = next(iter(results.values()))["dff"]
        slews, loads = d.slews, d.loads
    oc = lib_name(cond).replace("somni_cells_", "")
    head = f"""/* SOMNI near-threshold cell set, {cond.label}; written by blocks/cells/liberty.py from ngspice runs */
library ({lib_name(cond)}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {cond.temp:g};
  nom_voltage : {v:g};
  operating_conditions ({oc}) {{
    process : 1; temperature : {cond.temp:g}; voltage : {v:g};
  }}
  default_operating_conditions : {oc};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : {max(slews) * NS * 4:.6g};
  lu_table_template (delay_tpl) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({_idx(slews, NS)});
    index_2 ({_idx(loads, PF)});
  }}
  power_lut_template (energy_tpl) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({_idx(slews, NS)});
    index_2 ({_idx(loads, PF)});
  }}
"""
    body = [(_dff_cell if "dff" in r else _comb_cell)(cell, r, v) for cell, r in results.items()]
    return head + "".join(body) + "}\n"


def write(cond: Cond, results: dict, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{lib_name(cond)}.lib"
    p.write_text(text(cond, results))
    return p


def summary(results: dict) -> dict:
    """Scalar figures per cell for plots / check: delay and energy at the middle slew and load."""
    out = {}
    for cell, r in results.items():
        if "dff" in r:
            d = r["dff"]
            out[cell] = {"tcq_ns": float(0.5 * (d.tcq_r[1, 1] + d.tcq_f[1, 1]) * NS),
                         "setup_ns": d.setup_r * NS, "hold_ns": d.hold_r * NS,
                         "setup_f_ns": d.setup_f * NS, "hold_f_ns": d.hold_f * NS, "clear_ns": d.t_clear * NS,
                         "energy_fj": float(d.e_clk[1, 1] * 1e15), "leak_na": float(np.mean(list(d.leak.values())) * 1e9)}
        else:
            a = r["arcs"][0]
            out[cell] = {"tpd_ns": float(np.mean([0.5 * (x.tplh[1, 1] + x.tphl[1, 1]) for x in r["arcs"]]) * NS),
                         "energy_fj": float(0.5 * (a.e_rise[1, 1] + a.e_fall[1, 1]) * 1e15),
                         "cin_ff": float(np.mean([x.cin for x in r["arcs"]]) * 1e15),
                         "leak_na": float(np.mean(list(r["leak"].values())) * 1e9)}
    return out


def _group_span(text: str, cell: str) -> tuple[int, int]:
    """[start, end) of the `cell (name) { ... }` group in a Liberty text (braces matched)."""
    start = text.find(f"  cell ({cell}) {{")
    if start < 0:
        raise ValueError(f"Liberty: no cell ({cell}) group")
    depth, i = 0, text.index("{", start)
    while True:
        c = text[i]
        depth += c == "{"
        depth -= c == "}"
        i += 1
        if depth == 0:
            return start, text.index("\n", i) + 1


def splice(cond: Cond, results: dict, base: Path, folder: Path) -> Path:
    """The committed view `base` with the cell groups of `results` written again (the other cells and
    the header as they stand); the file goes to folder, named as the view."""
    text = base.read_text()
    v = cond.vdd
    for cell, r in results.items():
        a, b = _group_span(text, cell)
        text = text[:a] + (_dff_cell if "dff" in r else _comb_cell)(cell, r, v) + text[b:]
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / base.name
    p.write_text(text)
    return p
