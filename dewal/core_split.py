from pathlib import Path

# The buffer's own nets in the extracted core, as the layout labels them
BUFFER_NETS = {"xbuffer_g3", "xbuffer_g3s", "xbuffer_s3", "xbuffer_bo", "rfout"}
CORE_PORTS = "vdd vss rfin lg_in g1 s1 ld rfout lowg vss_buf band"


class SplitError(ValueError):
    pass


# The extracted core is one flat subcircuit. The d2 net is cut in two: the buffer's side
# (C_bg and every wire capacitance from d2 to a buffer net) goes to port d2b, the rest
# stays on d2s. Each block can then be driven alone while the bias generator still feeds
# both.
def element_nodes(tokens):
    kind = tokens[0][0].lower()
    if kind in "rc":
        return 2
    if kind == "x":
        first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        return first_parameter - 2
    raise SplitError(f"unexpected element in the extracted core: {tokens[0]}")


def split_core(netlist):
    text = Path(netlist).read_text()
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt dewal_core ")]
    if len(starts) != 1:
        raise SplitError(f"{netlist}: expected one .subckt dewal_core, found {len(starts)}")
    start = starts[0]
    if lines[start].split()[2:] != CORE_PORTS.split():
        raise SplitError(f"{netlist}: dewal_core ports changed: {lines[start]}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise SplitError(f"{netlist}: dewal_core has no .ends")

    body, moved, seen = [], 0, set()
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].startswith("+"):
            raise SplitError(f"{netlist}: continuation lines are not read: {line}")
        count = element_nodes(tokens)
        nodes = tokens[1:1 + count]
        seen.update(nodes)
        if BUFFER_NETS & set(nodes):
            nodes = ["d2b" if node == "d2" else node for node in nodes]
            moved += nodes.count("d2b")
        else:
            nodes = ["d2s" if node == "d2" else node for node in nodes]
        body.append(" ".join([tokens[0], *nodes, *tokens[1 + count:]]))
    missing = (BUFFER_NETS | {"d2"}) - seen
    if missing:
        raise SplitError(f"{netlist}: nets not found in the extracted core: {', '.join(sorted(missing))}")
    if moved == 0:
        raise SplitError(f"{netlist}: nothing joins d2 to the buffer")
    return [f".subckt dewal_core_split {CORE_PORTS} d2s d2b", *body, ".ends dewal_core_split"]
