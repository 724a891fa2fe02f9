"""Inner nets of a subcircuit brought out as ports, so a testbench can hold or probe them."""


class PortError(ValueError):
    pass


def _statements(lines):
    """Line ranges of each SPICE statement, with its continuation lines joined."""
    statements = []
    for number, line in enumerate(lines):
        if line.startswith("+") and statements:
            start, _, text = statements[-1]
            statements[-1] = (start, number + 1, text + " " + line[1:])
        else:
            statements.append((number, number + 1, line))
    return statements


def _tokens(text):
    return text.split(";", 1)[0].split("$ ", 1)[0].split()


def extend_ports(text, cell, nets):
    """The netlist with the given nets of subcircuit `cell` added to its port list.

    The nets are matched without regard to case, as SPICE does, in the subcircuit's own body, so a
    hierarchical netlist (nets on instance lines) and a flat extracted one (nets on device lines)
    are both served. A missing subcircuit, a net that the body does not use, or a net that is
    already a port raises PortError.
    """
    lines = text.splitlines()
    statements = _statements(lines)
    wanted = cell.lower()

    # the subcircuit's header and its body up to .ends
    header = None
    for index, (_, _, statement) in enumerate(statements):
        tokens = _tokens(statement)
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == wanted:
            if header is not None:
                raise PortError(f"subcircuit {cell} is defined twice")
            header = index
    if header is None:
        raise PortError(f"no subcircuit {cell} in the netlist")
    body = []
    for _, _, statement in statements[header + 1:]:
        tokens = _tokens(statement)
        if tokens and tokens[0].lower() == ".ends":
            break
        if tokens and tokens[0].lower() == ".subckt":
            raise PortError(f"subcircuit {cell} has no .ends before the next .subckt")
        body.append(tokens)
    else:
        raise PortError(f"subcircuit {cell} has no .ends")

    # nets that the body's elements touch, by their spelling there
    used = {}
    for tokens in body:
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        for token in tokens[1:]:
            if "=" not in token:
                used.setdefault(token.lower(), token)

    start, end, statement = statements[header]
    tokens = _tokens(statement)
    split = next((place for place, token in enumerate(tokens) if "=" in token), len(tokens))
    ports, parameters = tokens[2:split], tokens[split:]
    known = {port.lower() for port in ports}
    added = []
    for net in nets:
        if net.lower() in known:
            raise PortError(f"{net} is already a port of {cell}")
        if net.lower() not in used:
            raise PortError(f"net {net} is not in subcircuit {cell}")
        added.append(used[net.lower()])
        known.add(net.lower())

    line = " ".join(tokens[:2] + ports + added + parameters)
    return "\n".join(lines[:start] + [line] + lines[end:]) + "\n"


def port_names(text, cell):
    """The ports of subcircuit `cell`, in order."""
    for _, _, statement in _statements(text.splitlines()):
        tokens = _tokens(statement)
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            return [token for token in tokens[2:] if "=" not in token]
    raise PortError(f"no subcircuit {cell} in the netlist")

