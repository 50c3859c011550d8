from __future__ import annotations

from ..char.arcs import needs_when, sdf_cond_text, side_states_of, when_text
from ..char.cell import TABLES

TABLE_ORDER = [TABLES[k] for k in (("rise", "delay"), ("fall", "delay"),
                                   ("rise", "transition"), ("fall", "transition"))]


def _num(x: float) -> str:
    return f"{x:.7g}"


def _row(values) -> str:
    return '"' + ", ".join(_num(v) for v in values) + '"'


def template_name(n1: int, n2: int) -> str:
    return "del_1_7_7" if (n1, n2) == (7, 7) else f"bondbreak_del_{n1}_{n2}"


def _attr_text(name, value) -> str:
    return f"  {name} : {value};"


def header_text(header, library: str, corner, comment: str, table_sizes) -> list[str]:
    out = [f"/* {line} */" for line in comment.splitlines()]
    out.append(f'library ("{library}") {{')
    out.append('  technology ("cmos");')
    for name, value in header.attrs.items():
        out.append(_attr_text(name, value))
    num, unit = header.capacitive_load_unit
    out.append(f"  capacitive_load_unit ({_num(float(num))}, {str(unit).strip(chr(34))});")
    out += [f"  nom_process : 1;", f"  nom_temperature : {_num(corner.temp_c)};",
            f"  nom_voltage : {_num(corner.vdd)};",
            f'  operating_conditions ("{corner.name}") {{',
            f"    process : 1;", f"    temperature : {_num(corner.temp_c)};",
            f"    voltage : {_num(corner.vdd)};", "  }",
            f'  default_operating_conditions : "{corner.name}";']
    for name, volts in header.voltage_map:
        out.append(f'  voltage_map ("{name}", {_num(volts)});')
    seen = set()
    for g in header.templates:
        seen.add(str(g.args[0]).strip('"'))
        out += ["  " + ln for ln in str(g).splitlines()]
    for n1, n2 in sorted(table_sizes):
        name = template_name(n1, n2)
        if name in seen:
            continue
        seen.add(name)
        out += [f'  lu_table_template ("{name}") {{',
                '    variable_1 : "input_net_transition";',
                '    variable_2 : "total_output_net_capacitance";',
                "    index_1 (" + _row(range(1, n1 + 1)) + ");",
                "    index_2 (" + _row(range(1, n2 + 1)) + ");", "  }"]
    out += ["  " + ln for ln in str(header.driver_waveform).splitlines()]
    return out


def _timing_group(arc, tables: dict, when: str | None = None, sdf_cond: str | None = None) -> list[str]:
    out = ["      timing () {", f'        related_pin : "{arc.related_pin}";',
           f'        timing_sense : "{arc.timing_sense}";', f'        timing_type : "{arc.timing_type}";']
    if when is not None:
        out += [f'        when : "{when}";', f'        sdf_cond : "{sdf_cond}";']
    for name in TABLE_ORDER:
        if name not in tables:
            continue
        t = tables[name]
        out.append(f'        {name} ("{template_name(len(t.index_1), len(t.index_2))}") {{')
        out.append(f"          index_1 ({_row(t.index_1)});")
        out.append(f"          index_2 ({_row(t.index_2)});")
        rows = [_row(r) for r in t.values]
        out.append("          values (" + ", \\\n            ".join(rows) + ");")
        out.append("        }")
    out.append("      }")
    return out


# nothing is copied from a shipped library: tables, capacitances and areas come from bondbreak's own
# ngspice runs and the kit LEF
def cell_text(cell, result, pg_pins) -> list[str]:
    out = [f'  cell ("{cell.name}") {{', f"    area : {_num(result.area)};"]
    for name, spec in pg_pins.items():
        out.append(f'    pg_pin ("{name}") {{')
        for k, v in spec.items():
            out.append(f'      {k} : "{v}";')
        out.append("    }")
    for pin in cell.inputs:
        cap = result.capacitance[pin]
        out += [f'    pin ("{pin}") {{', '      direction : "input";',
                f"      capacitance : {_num((cap['rise'] + cap['fall']) / 2)};",
                f"      rise_capacitance : {_num(cap['rise'])};",
                f"      fall_capacitance : {_num(cap['fall'])};",
                f"      max_transition : {_num(result.max_transition)};",
                '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";', "    }"]
    for o in cell.outputs:
        out += [f'    pin ("{o.name}") {{', '      direction : "output";',
                f'      function : "{o.function}";']
        if o.three_state:
            out.append(f'      three_state : "{o.three_state}";')
            zc = result.output_capacitance.get(o.name)
            if zc is None:
                raise ValueError(f"{cell.name}: three-state output {o.name} has no off-state capacitance")
            out += [f"      capacitance : {_num((zc['rise'] + zc['fall']) / 2)};",
                    f"      rise_capacitance : {_num(zc['rise'])};",
                    f"      fall_capacitance : {_num(zc['fall'])};"]
        out += [f"      max_capacitance : {_num(result.max_capacitance[o.name])};",
                '      related_ground_pin : "VGND";', '      related_power_pin : "VPWR";']
        for ar in result.arcs:
            if ar.arc.pin != o.name:
                continue
            out += _timing_group(ar.arc, ar.tables)
            states = ({when_text(st): st for st in side_states_of(ar.arc)} if needs_when(ar.arc)
                      else {})
            if set(ar.conditional) != set(states):
                raise ValueError(f"{cell.name} {ar.arc.name}: conditional tables for "
                                 f"{sorted(ar.conditional)}, side states {sorted(states)}")
            for when, tables in ar.conditional.items():
                out += _timing_group(ar.arc, tables, when, sdf_cond_text(states[when]))
        out.append("    }")
    out.append("  }")
    return out


def write_library(path, header, library: str, corner, comment: str, cells, results, pg_pins):
    sizes = {(len(t.index_1), len(t.index_2)) for r in results for a in r.arcs
             for tables in [a.tables, *a.conditional.values()] for t in tables.values()}
    lines = header_text(header, library, corner, comment, sizes)
    by_name = {r.name: r for r in results}
    for cell in cells:
        lines += cell_text(cell, by_name[cell.name], pg_pins)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
