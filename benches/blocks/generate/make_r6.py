"""R6 bench generator"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pwl import save, wrap

# phase sequence: eight neighbour steps, four far jumps, then one ungated change
phases = [0, 1, 2, 3, 4, 5, 6, 7, 0, 4, 1, 6, 3]
ungated = 7
start = 10.0   # ns, first change
period = 12.0  # ns between changes

def pwl(points):
    words = " ".join(f"{t:.2f}n {v}" for t, v in points)
    return words

def level(bit):
    return "{vdd}" if bit else "0"

sel = {0: [], 1: [], 2: []}
en = [(0, "{vdd}")]
rst = [(0, "0"), (4.0, "0"), (4.04, "{vdd}")]
for b in range(3):
    sel[b].append((0, level((phases[0] >> b) & 1)))
for n, p in enumerate(phases[1:]):
    t0 = start + n * period
    en += [(t0, "{vdd}"), (t0 + 0.04, "0"), (t0 + 5, "0"), (t0 + 5.04, "{vdd}")]
    rst += [(t0 + 1, "{vdd}"), (t0 + 1.04, "0"), (t0 + 7, "0"), (t0 + 7.04, "{vdd}")]
    for b in range(3):
        old = (phases[n] >> b) & 1
        new = (p >> b) & 1
        sel[b] += [(t0 + 3, level(old)), (t0 + 3.04, level(new))]
t_ungated = start + (len(phases) - 1) * period + 3.37
for b in range(3):
    old = (phases[-1] >> b) & 1
    new = (ungated >> b) & 1
    sel[b] += [(t_ungated, level(old)), (t_ungated + 0.04, level(new))]
t_end = t_ungated + 8
gated_end = t_ungated - 1

def card(name, node, points):
    words = pwl(points).split(" ")
    return wrap(name, node, [words[i] + " " + words[i + 1] for i in range(0, len(words), 2)])

text = f"""R6 phase change bench
.include $ROOT/circuits/clock/dll_bias_dac.spice
.include $ROOT/circuits/clock/phase_select.spice
.include $ROOT/circuits/clock/clock_trim.spice
.include $ROOT/circuits/rx/rx_deserializer.spice
.include $ROOT/benches/byte_load.spice

.param dll_code=128

* Supplies
vdd vdd 0 {{vdd}}
vss vss 0 0
vhalf half 0 {{vdd/2}}

* Delay-line taps 125 ps apart, with starved-stage edges and the byte load
vt0 src0 0 pulse(0 {{vdd}} 1n 100p 100p 400p 1n)
vt225 src225 0 pulse({{vdd}} 0 1.125n 100p 100p 400p 1n)
vt90 src90 0 pulse(0 {{vdd}} 1.25n 100p 100p 400p 1n)
vt315 src315 0 pulse({{vdd}} 0 1.375n 100p 100p 400p 1n)
rt0 src0 ckd0 200
rt225 src225 ckd225 200
rt90 src90 ckd90 200
rt315 src315 ckd315 200
ct0 ckd0 0 46f
ct225 ckd225 0 46f
ct90 ckd90 0 46f
ct315 ckd315 0 46f

* DLL bias at a fixed code
vcode0 code0 0 {{vdd*(dll_code-2*floor(dll_code/2))}}
vcode1 code1 0 {{vdd*(floor(dll_code/2)-2*floor(dll_code/4))}}
vcode2 code2 0 {{vdd*(floor(dll_code/4)-2*floor(dll_code/8))}}
vcode3 code3 0 {{vdd*(floor(dll_code/8)-2*floor(dll_code/16))}}
vcode4 code4 0 {{vdd*(floor(dll_code/16)-2*floor(dll_code/32))}}
vcode5 code5 0 {{vdd*(floor(dll_code/32)-2*floor(dll_code/64))}}
vcode6 code6 0 {{vdd*(floor(dll_code/64)-2*floor(dll_code/128))}}
vcode7 code7 0 {{vdd*(floor(dll_code/128)-2*floor(dll_code/256))}}
vcode8 code8 0 {{vdd*(floor(dll_code/256)-2*floor(dll_code/512))}}
vbalance0 balance0 0 0
vbalance1 balance1 0 0
vbalance2 balance2 0 0
vbalance3 balance3 0 0
vbalance4 balance4 0 {{vdd}}
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vbn vbp vdd vss dll_bias_dac
xbyte_bias vbn vbp vdd vss byte_trim_load

* Training sequence
* Each change gates the clocks, holds the deserialiser in reset, changes sel, then enables and releases.
* The last change at {t_ungated:.2f} ns is made with the clocks running.
{card("vsel0", "sel0", sel[0])}
{card("vsel1", "sel1", sel[1])}
{card("vsel2", "sel2", sel[2])}
{card("ven", "ck_en", en)}
{card("vrst", "rst_n", rst)}

* Trim code 8
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {{vdd}}

xselect ckd0 ckd90 ckd225 ckd315 sel0 sel1 sel2 ck_en ckp ckn vdd vss phase_select
xtrim ckp ckn vbn vbp trim0 trim1 trim2 trim3 ck ckb vdd vss clock_trim
xdeserializer d_even d_odd ck ckb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss rx_deserializer
vd_even d_even 0 0
vd_odd d_odd 0 {{vdd}}

* Slicer clock inputs and gearbox load
cslicer_ck ck 0 20f
cslicer_ckb ckb 0 20f
cgearbox ck250_rx 0 3f

.tran 5p {t_end:.2f}n

.control
echo "r6: running the phase changes"
run
echo "r6: measuring pulse widths"
linearize v(ck) v(ckb) v(ck250_rx) v(half)
let level = v(half)[0]

* Shortest high or low pulse of each clock
foreach signal ck ckb ck250_rx
  let wave = v($signal)
  let above = wave gt level
  let count = length(time)
  let gated_shortest = 1
  let ungated_shortest = 1
  let gated_at = 0
  let ungated_at = 0
  let state = above[0]
  let last = -1
  let i = 1
  while i < count
    if above[i] ne state
      if last gt 0
        let width = time[i] - last
        if last lt {gated_end:.2f}e-9
          if width lt gated_shortest
            let gated_shortest = width
            let gated_at = last
          end
        else
          if width lt ungated_shortest
            let ungated_shortest = width
            let ungated_at = last
          end
        end
      end
      let last = time[i]
      let state = above[i]
    end
    let i = i + 1
  end
  echo "r6: $signal shortest pulse gated $&gated_shortest from $&gated_at, ungated $&ungated_shortest from $&ungated_at"
  let shortest_$signal = gated_shortest
  let ungated_$signal = ungated_shortest
end
print shortest_ck shortest_ckb shortest_ck250_rx ungated_ck ungated_ckb ungated_ck250_rx
.endc
.end
"""
save(text, "make_r6.py", "r6_runt.sp", sys.argv)
