"""R7 bench generator"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prbs import prbs7
from pwl import save, wrap
from words import GEARBOX_LOAD, WORD_CHECK
parser = argparse.ArgumentParser(description="Write the R7 receive path deck")
parser.add_argument("deck", nargs="?", help="output path (default benches/blocks/r7_rx_path.sp)")
parser.add_argument("--ideal-thresholds", action="store_true",
                    help="drive vth_hi and vth_lo from ideal sources, a sensitivity run outside CI")
options = parser.parse_args()

bits = prbs7(130)
sent = " ".join(map(str, bits))

# DQ stream, bit m held from 0.73 ns + m x 0.5 ns, 80 ps edges
points = [(0.0, bits[0])]
for m in range(1, len(bits)):
    t = 0.73 + 0.5 * m - 0.04
    if bits[m] != bits[m - 1]:
        points += [(t, bits[m - 1]), (t + 0.08, bits[m])]
def level(bit):
    return "{vref+0.01}" if bit else "{vref-0.01}"
words = [f"{t:.2f}n {level(b)}" for t, b in points]
data_card = wrap("vdata", "dq_source", words)

code_lines = []
for k in range(9):
    d = 2 ** k
    expr = "dll_code-2*floor(dll_code/2)" if k == 0 else f"floor(dll_code/{d})-2*floor(dll_code/{2*d})"
    code_lines.append(f"vcode{k} code{k} 0 {{vdd*({expr})}}")
codes = "\n".join(code_lines)
balance = "\n".join(f"vbalance{bit} balance{bit} 0 {{vdd*{(16 >> bit) & 1}}}" for bit in range(5))

# Vref at tap 192 of 256, sel_hi = sel_lo = 71, so h1 = 0 and the data sits 10 mV either side of 0.75 VDD
if options.ideal_thresholds:
    thresholds = """* Thresholds from ideal sources, h1 = 0
* Sensitivity run only: the ladder's 51 ohm outputs make the slicers' kick common to data and threshold, which these sources do not.
vth_hi vth_hi 0 {vref}
vth_lo vth_lo 0 {vref}"""
else:
    ties = "\n".join(f"vsel_{name}{bit} sel_{name}{bit} 0 {{vdd*{(71 >> bit) & 1}}}" for name in ("hi", "lo", "ref") for bit in range(7))
    thresholds = f"""* Thresholds from the ladder, h1 = 0
{ties}
xladder {" ".join(f"sel_hi{bit}" for bit in range(7))} {" ".join(f"sel_lo{bit}" for bit in range(7))}
+ {" ".join(f"sel_ref{bit}" for bit in range(7))} vth_hi vth_lo vref_ck vdd vss vref_ladder
cw_vth_hi vth_hi vss 8f $ 40 um to the four slicers
cw_vth_lo vth_lo vss 8f $ 40 um to the four slicers"""
title = "R7 receive path bench, ideal thresholds" if options.ideal_thresholds else "R7 receive path bench"

text = f"""{title}
.include $ROOT/circuits/rx/vref_ladder.spice
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/clock_trim.spice
.include $ROOT/circuits/rx/strongarm.spice
.include $ROOT/circuits/rx/sr_latch.spice
.include $ROOT/circuits/rx/dfe_select.spice
.include $ROOT/circuits/rx/rx_deserializer.spice

.param dll_code=139 vref={{0.75*vdd}}

* Supplies
vdd vdd 0 {{vdd}}
vss vss 0 0
vhalf half 0 {{vdd/2}}

* DLL bias at a fixed code
{codes}
{balance}
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd vss dll_bias_dac

* Selected phase and complement, falling at 0.72 ns + k ns and half a period later
* At trim code 0 CK rises about 260 ps after ckp falls, in the middle of each even bit.
vckp ckp_source 0 pulse(0 {{vdd}} 0.2n 40p 40p 460p 1n)
vckn ckn_source 0 pulse(0 {{vdd}} 0.7n 40p 40p 460p 1n)
rckp ckp_source ckp 100
rckn ckn_source ckn 100
xtrim ckp ckn vbn vbp vss vss vss vss ck ckb vdd vss clock_trim

* PRBS7 at 10 mV overdrive about Vref, through the pad capacitance and 24 ohm, the 48 ohm ODT in parallel with the 50 ohm channel
{data_card}
rdata dq_source dq 24
cpad dq 0 200f

{thresholds}

* Slicers and latches
xeven_hi dq vth_hi ck even_hi_p even_hi_n vdd vss strongarm
xeven_lo dq vth_lo ck even_lo_p even_lo_n vdd vss strongarm
xodd_hi dq vth_hi ckb odd_hi_p odd_hi_n vdd vss strongarm
xodd_lo dq vth_lo ckb odd_lo_p odd_lo_n vdd vss strongarm
xlatch_even_hi even_hi_n even_hi_p e_hi e_hi_b vdd vss sr_latch
xlatch_even_lo even_lo_n even_lo_p e_lo e_lo_b vdd vss sr_latch
xlatch_odd_hi odd_hi_n odd_hi_p o_hi o_hi_b vdd vss sr_latch
xlatch_odd_lo odd_lo_n odd_lo_p o_lo o_lo_b vdd vss sr_latch

* DFE select and deserialiser
xselect e_hi e_lo o_hi o_lo d_even d_odd vdd vss dfe_select
vrst rst_source 0 pwl(0 0 4n 0 4.04n {{vdd}})
rrst rst_source rst_n 1k
xdeserializer d_even d_odd ck ckb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss rx_deserializer

{GEARBOX_LOAD}
.tran 5p 60n

.control
run
echo "r7: checking received words"
compose sent values {sent}

{WORD_CHECK}let rx_bits_compared = 8 * nwords
let rx_bit_errors = best
echo "r7: $&rx_bits_compared bits compared, alignment offset $&best_offset"
print rx_bit_errors rx_bits_compared
.endc
.end
"""
save(text, "make_r7.py", "r7_rx_path.sp", [sys.argv[0]] + ([options.deck] if options.deck else []))
