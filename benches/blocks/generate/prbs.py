"""PRBS7 for the generated benches"""

import sys
def prbs7(n, state=0x7f):
    out = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7f
        out.append(new)
    return out
if __name__ == "__main__":
    bits = prbs7(int(sys.argv[1]))
    print(" ".join(map(str, bits)))
