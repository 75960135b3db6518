"""Initial values for the counter's kit flip-flops, set through their latch nodes."""

COUNT_BITS = 9


def flop_nodes(instance, value, vdd):
    # the kit flip-flop's Q follows net5 (slave) and net4 (master); net2 and net6 are their complements
    high = vdd if value else 0.0
    low = vdd - high
    return [f"v({instance}.net5)={high:g}", f"v({instance}.net4)={high:g}",
            f"v({instance}.net2)={low:g}", f"v({instance}.net6)={low:g}"]


def preset_lines(a_value, b_value, vdd, counter="xmacro.xcount"):
    nodes = []
    for bit in range(COUNT_BITS):
        nodes += flop_nodes(f"{counter}.xa{bit}", (a_value >> bit) & 1, vdd)
        nodes += flop_nodes(f"{counter}.xb{bit}", (b_value >> bit) & 1, vdd)
    return [".ic " + " ".join(nodes[index:index + 6]) for index in range(0, len(nodes), 6)]
