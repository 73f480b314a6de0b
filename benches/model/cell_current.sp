* Wimsa model: read current of one cell against bitline and word-line voltage

* Cell storing 0, so BL is the bitline that its read pulls down. BLB stays at its
* precharge level. Every node is driven through 50 ohm, and the current is read in
* the source.
xcell bl blb wl rwl vdd 0 wimsa_bitcell
vvdd vdd 0 {vdd}
vbl bl_source 0 {vdd}
rbl bl_source bl 50
vblb blb_source 0 {vdd}
rblb blb_source blb 50
vwl wl_source 0 {vdd}
rwl wl_source wl 50
vrwl rwl_source 0 {vdd}
rrwl rwl_source rwl 50
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]
let bl_step = supply / 60
let wl_step = supply / 12
save v(bl) v(wl) v(xcell.q) i(vbl)

* sweep BL inside, WL outside, RWL high
echo "cell current: normal read"
dc vbl 0 $&supply $&bl_step vwl 0 $&supply $&wl_step
wrdata current_normal.dat v(bl) v(wl) v(xcell.q) i(vbl)

* stress read, RWL low
echo "cell current: stress read"
alter vrwl dc = 0
dc vbl 0 $&supply $&bl_step vwl 0 $&supply $&wl_step
wrdata current_stress.dat v(bl) v(wl) v(xcell.q) i(vbl)
.endc
.end
