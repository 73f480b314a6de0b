* Wimsa model: capacitance of the extracted column's bitline against its voltage

* The column sits as it does while a bitline develops: precharge off, SAE low, every
* word line low and every cell storing 0. The write driver on the pair is the macro's,
* with WE low. BL is swept through 50 ohm, and at each bias three AC runs read its
* admittance: at 1 MHz with ISO high and low, which gives the bitline's own
* capacitance and that of the sense amplifier's input node, and at 1 GHz with ISO
* low, whose loss gives the resistance of the isolation device between the two.
XCOL bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 iso q vdd 0 wimsa_column
XWD bl blb 0 0 vdd 0 wimsa_write_driver
CQ q 0 20f
vvdd vdd 0 {vdd}
vbl bl_source 0 dc {vdd} ac 1
rbl bl_source bl 50
vblb blb_source 0 {vdd}
rblb blb_source blb 50
viso iso_source 0 0
riso iso_source iso 50
.nodeset v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd} v(xcol.xc1_q)=0 v(xcol.xc1_qb)={vdd}
+ v(xcol.xc2_q)=0 v(xcol.xc2_qb)={vdd} v(xcol.xc3_q)=0 v(xcol.xc3_qb)={vdd}
+ v(xcol.xc4_q)=0 v(xcol.xc4_qb)={vdd} v(xcol.xc5_q)=0 v(xcol.xc5_qb)={vdd}
+ v(xcol.xc6_q)=0 v(xcol.xc6_qb)={vdd} v(xcol.xc7_q)=0 v(xcol.xc7_qb)={vdd}
+ v(xcol.xc8_q)=0 v(xcol.xc8_qb)={vdd} v(xcol.xc9_q)=0 v(xcol.xc9_qb)={vdd}
+ v(xcol.xc10_q)=0 v(xcol.xc10_qb)={vdd} v(xcol.xc11_q)=0 v(xcol.xc11_qb)={vdd}
+ v(xcol.xc12_q)=0 v(xcol.xc12_qb)={vdd} v(xcol.xc13_q)=0 v(xcol.xc13_qb)={vdd}
+ v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd} v(xcol.xc15_q)=0 v(xcol.xc15_qb)={vdd}

.control
let supply = @vvdd[dc]
let bias = 0.3 * supply
let stop = 1.0001 * supply
let near = 0
let total = 0
let conductance = 0
let susceptance = 0
echo "bitline capacitance: BL from 0.3 VDD to VDD"
while bias le stop
  alter vbl dc = $&bias

  * bitline alone, isolation off
  alter viso dc = $&supply
  ac lin 1 1e6 1e6
  let near = -imag(i(vbl)) / (2 * pi * 1e6)

  * with the sense amplifier's input node
  alter viso dc = 0
  ac lin 1 1e6 1e6
  let total = -imag(i(vbl)) / (2 * pi * 1e6)

  * admittance at 1 GHz, for the isolation device's resistance
  ac lin 1 1e9 1e9
  let conductance = -real(i(vbl))
  let susceptance = -imag(i(vbl))
  echo "bitline_point $&bias $&near $&total $&conductance $&susceptance"
  let bias = bias + 0.05 * supply
end
.endc
.end
