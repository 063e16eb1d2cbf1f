RX deserialiser bench
.include $ROOT/circuits/rx/rx_deserializer.spice

.param tdata=350p

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* Sampling clocks, CK rising at 1 ns + k ns
vck src_ck 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
vckb src_ckb 0 pulse(0 {vdd} 1.5n 40p 40p 460p 1n)
rck src_ck ck 50
rckb src_ckb ckb 50

* Reset, released while the clocks run
vrst src_rst 0 pwl(0 0 3.3n 0 3.34n {vdd})
rrst src_rst rst_n 1k

* PRBS7 streams, even bit k sampled at CK edge k and odd bit k half a cycle later
* Each bit reaches the deserialiser tdata after its sampling edge and is held for 1 ns.
vd_even src_even 0 pwl(
+ 0.000n 0 4.000n 0 4.040n {vdd} 5.000n {vdd} 5.040n 0 7.000n 0 7.040n {vdd} 8.000n {vdd}
+ 8.040n 0 10.000n 0 10.040n {vdd} 12.000n {vdd} 12.040n 0 13.000n 0 13.040n {vdd}
+ 15.000n {vdd} 15.040n 0 16.000n 0 16.040n {vdd} 17.000n {vdd} 17.040n 0 18.000n 0
+ 18.040n {vdd} 20.000n {vdd} 20.040n 0 21.000n 0 21.040n {vdd} 25.000n {vdd} 25.040n 0
+ 26.000n 0 26.040n {vdd} 28.000n {vdd} 28.040n 0 31.000n 0 31.040n {vdd} 33.000n {vdd}
+ 33.040n 0 34.000n 0 34.040n {vdd} 35.000n {vdd} 35.040n 0 37.000n 0 37.040n {vdd}
+ 38.000n {vdd} 38.040n 0 39.000n 0 39.040n {vdd} 42.000n {vdd} 42.040n 0 43.000n 0
+ 43.040n {vdd} 46.000n {vdd} 46.040n 0 48.000n 0 48.040n {vdd} 50.000n {vdd} 50.040n 0
+ 52.000n 0 52.040n {vdd} 53.000n {vdd} 53.040n 0 54.000n 0 54.040n {vdd} 55.000n {vdd}
+ 55.040n 0 56.000n 0 56.040n {vdd} 57.000n {vdd} 57.040n 0 58.000n 0 58.040n {vdd}) td={tdata}
vd_odd src_odd 0 pwl(
+ 0.000n 0 7.500n 0 7.540n {vdd} 8.500n {vdd} 8.540n 0 13.500n 0 13.540n {vdd}
+ 15.500n {vdd} 15.540n 0 19.500n 0 19.540n {vdd} 20.500n {vdd} 20.540n 0 21.500n 0
+ 21.540n {vdd} 22.500n {vdd} 22.540n 0 25.500n 0 25.540n {vdd} 29.500n {vdd} 29.540n 0
+ 31.500n 0 31.540n {vdd} 32.500n {vdd} 32.540n 0 35.500n 0 35.540n {vdd} 36.500n {vdd}
+ 36.540n 0 37.500n 0 37.540n {vdd} 39.500n {vdd} 39.540n 0 41.500n 0 41.540n {vdd}
+ 44.500n {vdd} 44.540n 0 45.500n 0 45.540n {vdd} 46.500n {vdd} 46.540n 0 47.500n 0
+ 47.540n {vdd} 48.500n {vdd} 48.540n 0 50.500n 0 50.540n {vdd} 55.500n {vdd} 55.540n 0
+ 56.500n 0 56.540n {vdd} 57.500n {vdd} 57.540n 0 61.500n 0 61.540n {vdd} 64.500n {vdd}
+ 64.540n 0) td={tdata}
rd_even src_even d_even 1k
rd_odd src_odd d_odd 1k

xdut d_even d_odd ck ckb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss rx_deserializer

* Gearbox inputs
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cck250 ck250_rx 0 3f

.tran 2p 60n

.control
run
echo "rx_deserializer: checking words"
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0

* Sample each word on the ck250_rx rising edge
let nwords = 12
let received = vector(8 * nwords)
let settle = 1
let hold = 1
let k = 0
while k < nwords
  let edge = k + 2
  meas tran tword when v(ck250_rx)=v(half) rise=$&edge
  let i = 0
  while i < 8
    meas tran level find v(q$&i) at=$&tword
    let index = 8 * k + i
    let received[index] = level gt v(half)[0]
    let i = i + 1
  end
  let k = k + 1
end

* Align the received bits with the sent stream
let best = 1000
let offset = 0
let best_offset = 0
while offset < 40
  let errors = 0
  let j = 0
  while j < 8 * nwords
    let sentindex = j + offset
    if received[j] ne sent[sentindex]
      let errors = errors + 1
    end
    let j = j + 1
  end
  if errors lt best
    let best = errors
    let best_offset = offset
  end
  let offset = offset + 1
end
let bits_compared = 8 * nwords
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
.endc
.end
