"""Deserialiser word check for the generated benches"""

# deserialiser outputs loaded as the RTL gearbox's flip-flops
GEARBOX_LOAD = """* Gearbox inputs
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cck250 ck250_rx 0 3f
"""

# ngspice control text: sample words on ck250_rx and align them with the vector sent
def word_check(nwords=12, first_edge=2):
    """Control text that reads nwords words from the ck250_rx rising edge first_edge on, and aligns them with sent."""
    return """* Sample each word on the ck250_rx rising edge
let nwords = {nwords}
let received = vector(8 * nwords)
let k = 0
while k < nwords
  let edge = k + {first_edge}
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
""".format(nwords=nwords, first_edge=first_edge)


WORD_CHECK = word_check()
