* Wimsa sense amplifier offset

* SAE edge, SAE low time, precharge times and bitline levels at SAE from the macro bench at ss
* (1.4 V, 0 C) on the schematic, read of cycle 7 on column 15, in the read-timing run of commit
* 2ec677d (make read-timing). The macro bench does not save ISO, so the ISO edges and delay are
* those of an earlier ss run of the macro deck with ISO saved, whose SAE rose in 0.62 ns.
.param sae_rise=0.17n
.param iso_rise=0.33n
.param iso_delay=0.55n
.param iso_fall_delay=0.35n
.param sae_low=8.40n
.param precharge_lead=2.08n
.param develop=2.24n
.param bl_high=1.413
.param bl_low=1.018
.param cbl=25f

* Split the bitlines by dv about the macro's common mode at SAE
.param vcm={(bl_high+bl_low)/2}
.param dv=0
.param prime=0.3
.param q_before=0

* A first read at 1 ns sets Q to q_before, and the read under test follows one SAE low time later
.param sae1=1n
.param sae1_fall=3.15n
.param sae2={sae1_fall+sae_low}
.param stop={sae2+2n}

* supply
VDD vdd 0 {vdd}
VSS vss 0 0

* Precharge the bitlines from before SAE falls, as in the macro, until the
* develop time before the read under test.
VBL bl_drive 0 pwl(0 {vdd} 0.2n {vdd} 0.7n {vcm+(2*q_before-1)*prime/2} {sae1_fall-precharge_lead-0.05n} {vcm+(2*q_before-1)*prime/2}
+ {sae1_fall-precharge_lead} {vdd} {sae2-develop} {vdd} {sae2-0.3n} {vcm+dv/2})
VBLB blb_drive 0 pwl(0 {vdd} 0.2n {vdd} 0.7n {vcm-(2*q_before-1)*prime/2} {sae1_fall-precharge_lead-0.05n} {vcm-(2*q_before-1)*prime/2}
+ {sae1_fall-precharge_lead} {vdd} {sae2-develop} {vdd} {sae2-0.3n} {vcm-dv/2})

* Drive the bitlines through 2 kohm while they settle, then leave them floating from
* 0.1 ns before SAE. In the macro the high bitline floats at SAE and the cell on the
* low one is a current source, so neither holds the bitline against kickback.
VFLOAT float 0 pwl(0 1 {sae1-0.11n} 1 {sae1-0.1n} 1u {sae1_fall-precharge_lead-0.05n} 1u {sae1_fall-precharge_lead-0.04n} 1
+ {sae2-0.11n} 1 {sae2-0.1n} 1u)
BBL bl_drive bl i=v(bl_drive,bl)*v(float)/2k
BBLB blb_drive blb i=v(blb_drive,blb)*v(float)/2k
CBL bl 0 {cbl}
CBLB blb 0 {cbl}

* SAE and ISO with the macro's edges (10-90% times stretched to full ramps)
VSAE sae 0 pwl(0 0 {sae1-sae_rise/1.6} 0 {sae1+sae_rise/1.6} {vdd} {sae1_fall-sae_rise/1.6} {vdd}
+ {sae1_fall+sae_rise/1.6} 0 {sae2-sae_rise/1.6} 0 {sae2+sae_rise/1.6} {vdd})
VISO iso 0 pwl(0 0 {sae1+iso_delay-iso_rise/1.6} 0 {sae1+iso_delay+iso_rise/1.6} {vdd}
+ {sae1_fall+iso_fall_delay-iso_rise/1.6} {vdd} {sae1_fall+iso_fall_delay+iso_rise/1.6} 0
+ {sae2+iso_delay-iso_rise/1.6} 0 {sae2+iso_delay+iso_rise/1.6} {vdd})

XSA bl blb sae iso q vdd vss wimsa_sense_amp
CQ q 0 20f

* times that the search reads back
VSTOP stop_marker 0 {stop}
VTEST test_marker 0 {sae2}

.control
save q vdd

* keep the search variables in the constant plot so that every transient sees them
let threshold = 0
let stop_time = 0
let test_time = 0
let q_primed = 0
let q_low = 0
let q_high = 0
let q_end = 0
let dv_low = 0
let dv_high = 0
let dv_mid = 0
let state = 0
let found = 0
let offset_q0 = 0
let offset_q1 = 0
let worst_mv = 0

* search once for each previous state of Q
repeat 2
  alterparam q_before = $&state

  * check that the decision flips inside the search range
  alterparam dv = -0.1
  reset
  let stop_time = @vstop[dc]
  let test_time = @vtest[dc]
  tran 10p $&stop_time
  let threshold = v(vdd)[0] / 2
  let q_primed = vecmax(v(q) * (time gt test_time - 1n) * (time lt test_time - 0.5n))
  let q_low = v(q)[length(v(q)) - 1]
  alterparam dv = 0.1
  reset
  tran 10p $&stop_time
  let q_high = v(q)[length(v(q)) - 1]
  echo "state Q = $&state: primed Q = $&q_primed V, dv = -100 mV gives Q = $&q_low V, dv = +100 mV gives Q = $&q_high V"
  if ((q_primed > threshold) eq state) & (q_low < threshold) & (q_high > threshold)
    let found = found + 1
  end

  * bisect on the level of Q at the end of the read under test
  let dv_low = -0.1
  let dv_high = 0.1
  repeat 14
    let dv_mid = (dv_low + dv_high) / 2
    alterparam dv = $&dv_mid
    reset
    tran 10p $&stop_time
    let q_end = v(q)[length(v(q)) - 1]
    if q_end > threshold
      let dv_high = dv_mid
    else
      let dv_low = dv_mid
    end
  end
  if state eq 0
    let offset_q0 = 500 * (dv_low + dv_high)
  else
    let offset_q1 = 500 * (dv_low + dv_high)
  end
  echo "state Q = $&state: offset $&offset_q0 mV with Q at 0, $&offset_q1 mV with Q at 1"
  let state = state + 1
end

* report the state of larger offset, with its sign
if found = 2
  let worst_mv = offset_q0
  if abs(offset_q1) > abs(offset_q0)
    let worst_mv = offset_q1
  end
  echo "offset = $&worst_mv"
else
  echo "ERROR: Q was not primed to its previous state, or the decision does not flip between dv = -100 mV and +100 mV"
end
.endc

.end
