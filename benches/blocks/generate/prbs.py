"""PRBS7 for the generated benches"""

def prbs7(n, state=0x7f):
    out = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7f
        out.append(new)
    return out
