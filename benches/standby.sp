sram_array standby current
.include ../spice/sram_array.spice
.include ../spice/sram_periph.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvss vss 0 0

* ARRAY
* Wordlines held low and footers on, so every VGND sits at VSS.
xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vddl vddl vss sram_array

* COLUMN PERIPHERY
* Precharge on, write drivers off, sense amplifiers in reset. The level converters hold on
* VDD, whose current is not the array's.
vvdd vddh 0 {vddh}
xper0 bl0 blb0 vss vss vss vss vddl q0 vddl vddh vss sram_periph
xper1 bl1 blb1 vss vss vss vss vddl q1 vddl vddh vss sram_periph
xper2 bl2 blb2 vss vss vss vss vddl q2 vddl vddh vss sram_periph
xper3 bl3 blb3 vss vss vss vss vddl q3 vddl vddh vss sram_periph
xper4 bl4 blb4 vss vss vss vss vddl q4 vddl vddh vss sram_periph
xper5 bl5 blb5 vss vss vss vss vddl q5 vddl vddh vss sram_periph
xper6 bl6 blb6 vss vss vss vss vddl q6 vddl vddh vss sram_periph
xper7 bl7 blb7 vss vss vss vss vddl q7 vddl vddh vss sram_periph
xper8 bl8 blb8 vss vss vss vss vddl q8 vddl vddh vss sram_periph
xper9 bl9 blb9 vss vss vss vss vddl q9 vddl vddh vss sram_periph
xper10 bl10 blb10 vss vss vss vss vddl q10 vddl vddh vss sram_periph
xper11 bl11 blb11 vss vss vss vss vddl q11 vddl vddh vss sram_periph
xper12 bl12 blb12 vss vss vss vss vddl q12 vddl vddh vss sram_periph
xper13 bl13 blb13 vss vss vss vss vddl q13 vddl vddh vss sram_periph
xper14 bl14 blb14 vss vss vss vss vddl q14 vddl vddh vss sram_periph
xper15 bl15 blb15 vss vss vss vss vddl q15 vddl vddh vss sram_periph

* CHECKERBOARD
* Even rows hold 0x5555 and odd rows 0xAAAA, bit i in column i. Every latch starts from
* this state because an operating point that fails falls back to a transient one and
* leaves the latches metastable.
.include standby_ic.spice
* Level converters start holding a 1.
.ic v(xper0.xlc.hold)={vddh} v(xper0.xlc.holdb)=0
.ic v(xper1.xlc.hold)={vddh} v(xper1.xlc.holdb)=0
.ic v(xper2.xlc.hold)={vddh} v(xper2.xlc.holdb)=0
.ic v(xper3.xlc.hold)={vddh} v(xper3.xlc.holdb)=0
.ic v(xper4.xlc.hold)={vddh} v(xper4.xlc.holdb)=0
.ic v(xper5.xlc.hold)={vddh} v(xper5.xlc.holdb)=0
.ic v(xper6.xlc.hold)={vddh} v(xper6.xlc.holdb)=0
.ic v(xper7.xlc.hold)={vddh} v(xper7.xlc.holdb)=0
.ic v(xper8.xlc.hold)={vddh} v(xper8.xlc.holdb)=0
.ic v(xper9.xlc.hold)={vddh} v(xper9.xlc.holdb)=0
.ic v(xper10.xlc.hold)={vddh} v(xper10.xlc.holdb)=0
.ic v(xper11.xlc.hold)={vddh} v(xper11.xlc.holdb)=0
.ic v(xper12.xlc.hold)={vddh} v(xper12.xlc.holdb)=0
.ic v(xper13.xlc.hold)={vddh} v(xper13.xlc.holdb)=0
.ic v(xper14.xlc.hold)={vddh} v(xper14.xlc.holdb)=0
.ic v(xper15.xlc.hold)={vddh} v(xper15.xlc.holdb)=0

.tran 0.1n 20n 0 0.5n

.control
run

* DATA CHECK
* The current is printed only when every cell still holds its checkerboard bit.
let lost = 0
let margin_mv = 1e3
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let state = v(xarray.xcol{$i}.xc{$r}.q) - v(xarray.xcol{$i}.xc{$r}.qb)
    let last = length(state) - 1
    let sign = 1 - 2 * (($r + $i) % 2)
    let cell_mv = state[$&last] * sign * 1e3
    if cell_mv < margin_mv
      let margin_mv = cell_mv
    end
    if cell_mv < 0
      let lost = lost + 1
    end
  end
end

* CURRENT FROM VDDL
meas tran supply_avg avg i(vvddl) from=15n to=20n
let current = -supply_avg * 1e6
if lost = 0
  echo "current_ua = $&current"
else
  echo "standby: $&lost cells lost their data"
end
echo "standby: smallest cell swing $&margin_mv mV"
.endc
.end
