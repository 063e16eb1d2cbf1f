"""Deserialiser bench generator"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prbs import prbs7
from pwl import card, save
from words import GEARBOX_LOAD, WORD_CHECK, word_check
bits = prbs7(128)
even, odd = bits[0::2], bits[1::2]
sent = " ".join(map(str, bits))

# release times spread over the CKB period that starts at 3.52 ns, kept 62.5 ps from its edges
releases = " ".join(f"{3.52 + 0.0625 + 0.125 * k:.4f}n" for k in range(8))
text = f"""RX deserialiser bench
.include $ROOT/circuits/rx/rx_deserializer.spice

.param tdata=350p trelease=3.3n

* Supplies
vdd vdd 0 {{vdd}}
vss vss 0 0
vhalf half 0 {{vdd/2}}

* Sampling clocks, CK rising at 1 ns + k ns
vck src_ck 0 pulse(0 {{vdd}} 1n 40p 40p 460p 1n)
vckb src_ckb 0 pulse(0 {{vdd}} 1.5n 40p 40p 460p 1n)
rck src_ck ck 50
rckb src_ckb ckb 50

* Reset, released while the clocks run
vrst src_rst 0 pwl(0 0 {{trelease}} 0 {{trelease+40p}} {{vdd}})
rrst src_rst rst_n 1k

* PRBS7 streams, even bit k sampled at CK edge k and odd bit k half a cycle later
* Each bit reaches the deserialiser tdata after its sampling edge and is held for 1 ns.
{card("vd_even", "src_even", even, 1.0e-9)} td={{tdata}}
{card("vd_odd", "src_odd", odd, 1.5e-9)} td={{tdata}}
rd_even src_even d_even 1k
rd_odd src_odd d_odd 1k

xdut d_even d_odd ck ckb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss rx_deserializer

{GEARBOX_LOAD}
.tran 2p 60n

.control
run
echo "rx_deserializer: checking words"
compose sent values {sent}

{WORD_CHECK}let bits_compared = 8 * nwords
let bit_errors = best
echo "rx_deserializer: $&bits_compared bits compared, alignment offset $&best_offset"

* Latency from the CK edge that samples q0 to the ck250_rx edge that presents it
* Sent bit n is sampled at 1 ns + n/2 ns.
meas tran tfirst when v(ck250_rx)=v(half) rise=2
let latency = tfirst - (1e-9 + best_offset * 0.5e-9)

* Settling of every output before the capturing edge, and hold after it
let i = 0
let settle = 1
let hold = 1
while i < 8
  meas tran tchange when v(q$&i)=v(half) cross=1 from=12n
  meas tran tnext when v(ck250_rx)=v(half) rise=1 from=$&tchange
  let tstart = tchange - 4e-9
  meas tran tprev when v(ck250_rx)=v(half) rise=1 from=$&tstart
  let margin = tnext - tchange
  let after = tchange - tprev
  if margin lt settle
    let settle = margin
  end
  if after lt hold
    let hold = after
  end
  let i = i + 1
end
let q_settle_before_ck250 = settle
let q_hold_after_ck250 = hold

* Energy per received bit over 8 words
meas tran supply avg i(vdd) from=16n to=48n
let energy_per_bit = -supply * v(vdd)[0] * 0.5e-9

print bit_errors bits_compared latency q_settle_before_ck250 q_hold_after_ck250 energy_per_bit

* Release reset at eight points of one CKB period; every point must frame the words alike
* Each run makes a new plot, so the counts are carried in shell variables.
echo "rx_deserializer: sweeping the reset release over one CKB period"
set points = 0
set same = 0
set errors = 0
set first = -1
foreach release {releases}
  alterparam trelease = $release
  reset
  tran 2p 28n
  compose sent values {sent}
{word_check(4).replace(chr(10), chr(10) + "  ").rstrip()}
  if $first lt 0
    let start = best_offset
    set first = "$&start"
  end
  let count = $points + 1
  let alike = $same + (best_offset eq $first)
  let wrong = $errors + best
  set points = "$&count"
  set same = "$&alike"
  set errors = "$&wrong"
  echo "rx_deserializer: release at $release, alignment offset $&best_offset, $&best errors"
end
echo "release_points = $points"
echo "same_framing_points = $same"
echo "release_bit_errors = $errors"
.endc
.end
"""
save(text, "make_deser.py", "rx_deserializer.sp", sys.argv)
