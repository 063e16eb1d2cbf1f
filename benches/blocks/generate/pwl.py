"""PWL cards for the generated benches"""

from prbs import prbs7
def stream(bits, start, period=1e-9, edge=40e-12, high="{vdd}"):
    """PWL points for a stream of bits, each held one period from start."""
    points = [(0, bits[0])]
    t = start
    for prev, bit in zip(bits, bits[1:]):
        t += period
        if bit != prev:
            points += [(t, prev), (t + edge, bit)]
    words = []
    for time, bit in points:
        words.append(f"{time*1e9:.3f}n {high if bit else '0'}")
    return words
def card(name, node, bits, start):
    words = stream(bits, start)
    lines = [f"{name} {node} 0 pwl("]
    line = "+"
    for w in words:
        if len(line) + len(w) > 90:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line + ")")
    return "\n".join(lines)
