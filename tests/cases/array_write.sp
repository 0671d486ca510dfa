sram_column whole-row write with a floating virtual ground
.include ../../spice/sram_column.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvss vss 0 0

* COLUMN AND PERIPHERY
xcol bl blb wwl0 wwl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss foot vddl vss sram_column
xper bl blb pre_n we din vddl vss sram_colper

* CONTROLS
* Row 0 is written from 1 to 0, then row 1 from 0 to 1. FOOT rises 0.3 ns before WWL falls.
vpre pre_n 0 pwl(0 0 1n 0 1.1n {vdd} 3.3n {vdd} 3.4n 0 5n 0 5.1n {vdd} 7.3n {vdd} 7.4n 0)
vfoot foot 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.7n 0 2.8n {vdd} 5n {vdd} 5.1n 0 6.7n 0 6.8n {vdd})
vwe we 0 pwl(0 0 1.1n 0 1.2n {vdd} 3.1n {vdd} 3.2n 0 5.1n 0 5.2n {vdd} 7.1n {vdd} 7.2n 0)
vdin din 0 pwl(0 0 4n 0 4.1n {vdd})
vwwl0 wwl0 0 pwl(0 0 1.2n 0 1.3n {vdd} 3.0n {vdd} 3.1n 0)
vwwl1 wwl1 0 pwl(0 0 5.2n 0 5.3n {vdd} 7.0n {vdd} 7.1n 0)

* INITIAL DATA
* rows 0 to 15: 1 0 1 1 0 0 1 0 1 1 1 0 0 1 0 0
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0 v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0 v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0 v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0 v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0 v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

.tran 5p 9n

.control
run
let half = v(vddl)[0] / 2

* FLIP TIMES
meas tran wwl0_rise when v(wwl0)=$&half rise=1
meas tran row0_flip when v(xcol.xc0.q)=v(xcol.xc0.qb) fall=1
meas tran wwl1_rise when v(wwl1)=$&half rise=1
meas tran row1_flip when v(xcol.xc1.q)=v(xcol.xc1.qb) rise=1
let flip0 = (row0_flip - wwl0_rise) * 1e12
let flip1 = (row1_flip - wwl1_rise) * 1e12
meas tran vgnd_top max v(xcol.vgnd)

* DRIVER AND PRECHARGE
let low = v(vddl)[0] * 0.1
let high = v(vddl)[0] * 0.9
meas tran we_rise when v(we)=$&half rise=1
meas tran bl_low when v(bl)=$&low fall=1
meas tran pre_fall when v(pre_n)=$&half fall=1
meas tran bl_high when v(bl)=$&high rise=1
let drive = (bl_low - we_rise) * 1e12
let precharge = (bl_high - pre_fall) * 1e12
let vgnd_mv = vgnd_top * 1e3

* DATA AFTER BOTH WRITES
* rows 0 to 15: 0 1 1 1 0 0 1 0 1 1 1 0 0 1 0 0
let expect = 0 * vector(16)
let expect[1] = 1
let expect[2] = 1
let expect[3] = 1
let expect[6] = 1
let expect[8] = 1
let expect[9] = 1
let expect[10] = 1
let expect[13] = 1
let errors = 0
let worst_mv = 1e3
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let state = v(xcol.xc{$r}.q) - v(xcol.xc{$r}.qb)
  let last = length(state) - 1
  let margin = state[$&last] * (2 * expect[$r] - 1) * 1e3
  if margin < worst_mv
    let worst_mv = margin
  end
  if margin < 0
    let errors = errors + 1
  end
end

echo "flip0_ps = $&flip0"
echo "flip1_ps = $&flip1"
echo "vgnd_max_mv = $&vgnd_mv"
echo "drive_ps = $&drive"
echo "precharge_ps = $&precharge"
echo "errors = $&errors"
echo "margin_mv = $&worst_mv"
.endc
.end
