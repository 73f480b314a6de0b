* Wimsa sense amplifier offset

* Split the bitlines about vcm, so that dv = +-150 mV puts one bitline at VDD
* and the other 150 mV below it, as in the slowest read.
.param dv=0
.param vcm={vdd-0.075}

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* bitlines through 5 kohm
* Prime the output latch with a read of 0 first, because its stored state
* moves the decision by about 1 mV, then split by dv for the read under test.
VBL bl_drive 0 pwl(0 {vdd} 1n {vdd} 1.2n {vcm-0.075} 3.5n {vcm-0.075} 3.6n {vdd}
+ 4.5n {vdd} 4.7n {vcm+dv/2})
VBLB blb_drive 0 pwl(0 {vdd} 1n {vdd} 1.2n {vcm+0.075} 3.5n {vcm+0.075} 3.6n {vdd}
+ 4.5n {vdd} 4.7n {vcm-dv/2})
RBL bl_drive bl 5k
RBLB blb_drive blb 5k
CBL bl 0 25f
CBLB blb 0 25f

* sense enable, then isolation one gate delay later
VSAE sae_drive 0 pwl(0 0 2.5n 0 2.6n {vdd} 3.4n {vdd} 3.5n 0 6.5n 0 6.6n {vdd})
VISO iso_drive 0 pwl(0 0 2.65n 0 2.75n {vdd} 3.55n {vdd} 3.65n 0 6.65n 0 6.75n {vdd})
RSAE sae_drive sae 100
RISO iso_drive iso 100

XSA bl blb sae iso q vdd vss wimsa_sense_amp
CQ q 0 20f

.control
save q vdd

* keep the search variables in the constant plot so that every transient sees them
let q_primed_level = 0
let q_low = 0
let q_high = 0
let q_end = 0
let threshold = 0
let dv_low = -0.1
let dv_high = 0.1
let dv_mid = 0
let offset_mv = 0

* check that the decision flips inside the search range
alterparam dv = -0.1
reset
tran 10p 8.5n
let q_primed_level = vecmax(v(q) * (time gt 3.8n) * (time lt 4.4n))
let threshold = v(vdd)[0] / 2
let q_low = v(q)[length(v(q)) - 1]
alterparam dv = 0.1
reset
tran 10p 8.5n
let q_high = v(q)[length(v(q)) - 1]
echo "search: primed Q = $&q_primed_level V, dv = -100 mV gives Q = $&q_low V, dv = +100 mV gives Q = $&q_high V"

if (q_primed_level < threshold) & (q_low < threshold) & (q_high > threshold)
  * bisect on the level of Q
  repeat 14
    let dv_mid = (dv_low + dv_high) / 2
    alterparam dv = $&dv_mid
    reset
    tran 10p 8.5n
    let q_end = v(q)[length(v(q)) - 1]
    if q_end > threshold
      let dv_high = dv_mid
    else
      let dv_low = dv_mid
    end
  end
  let offset_mv = 500 * (dv_low + dv_high)
  echo "offset = $&offset_mv"
else
  echo "ERROR: the output latch was not primed low, or the decision does not flip between dv = -100 mV and +100 mV"
end
.endc

.end
