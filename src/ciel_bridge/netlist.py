def port_order(design):
    ports = ["TOPP", "TOPN", "BRP", "BRN"]
    for side in "PN":
        ports += [f"D{side}{bit}" for bit in range(design.bits - 1, -1, -1)]
    return ports + ["TERMP", "TERMN", "VSS"]


def _um(value):
    return f"{value:g}u"


def cdac_netlist(design):
    unit = design.unit
    lines = [f".subckt cdac {' '.join(port_order(design))}"]
    for side in "PN":
        top_a, top_b = f"TOP{side}", f"BR{side}"
        for bit in range(design.bits - 1, -1, -1):
            top = top_a if bit >= design.lsb_bits else top_b
            count = 2 ** (bit - design.lsb_bits if bit >= design.lsb_bits else bit)
            lines.append(f"XC{side}{bit} {top} D{side}{bit} cap_cmim w={_um(unit.w_um)} l={_um(unit.l_um)} m={count}")
        lines.append(f"XT{side} {top_b} TERM{side} cap_cmim w={_um(unit.w_um)} l={_um(unit.l_um)} m=1")
        ca = design.ca[side.lower()]
        lines.append(f"XCA{side} {top_b} {top_a} cap_cmim w={_um(ca.w_um)} l={_um(ca.l_um)} m=1")
    rows, columns = design.placement.rows, design.placement.columns
    dummies = 2 * (rows + columns) + 4
    lines.append(f"XDUM VSS VSS cap_cmim w={_um(unit.w_um)} l={_um(unit.l_um)} m={dummies}")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"
