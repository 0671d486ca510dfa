sram16x16 macro at 100 MHz, default trim code
.include ../spice/sram_array.spice
.include ../spice/sram_periph.spice
.include ../spice/sram_decoder.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice
.include ../spice/sram_din.spice
.include ../spice/sram16x16.spice
.include pattern.spice
.include preset.spice

* SUPPLIES
* The input buffers and the Q-load buffers run from a bench supply of their own at VDD, so
* only the macro's VDDL and VDD pins count as its power. The Q nets are still charged through
* the macro's VDD pin.
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}
vvddb vddb 0 {vddh}

* INPUT BUFFERS
xbclk clk clk_s vddb 0 sg13g2_buf_2
xbcen cen cen_s vddb 0 sg13g2_buf_2
xbwen wen wen_s vddb 0 sg13g2_buf_2
xba0 a0 a0_s vddb 0 sg13g2_buf_2
xba1 a1 a1_s vddb 0 sg13g2_buf_2
xba2 a2 a2_s vddb 0 sg13g2_buf_2
xba3 a3 a3_s vddb 0 sg13g2_buf_2
xbd0 d0 d0_s vddb 0 sg13g2_buf_2
xbd1 d1 d1_s vddb 0 sg13g2_buf_2
xbd2 d2 d2_s vddb 0 sg13g2_buf_2
xbd3 d3 d3_s vddb 0 sg13g2_buf_2
xbd4 d4 d4_s vddb 0 sg13g2_buf_2
xbd5 d5 d5_s vddb 0 sg13g2_buf_2
xbd6 d6 d6_s vddb 0 sg13g2_buf_2
xbd7 d7 d7_s vddb 0 sg13g2_buf_2
xbd8 d8 d8_s vddb 0 sg13g2_buf_2
xbd9 d9 d9_s vddb 0 sg13g2_buf_2
xbd10 d10 d10_s vddb 0 sg13g2_buf_2
xbd11 d11 d11_s vddb 0 sg13g2_buf_2
xbd12 d12 d12_s vddb 0 sg13g2_buf_2
xbd13 d13 d13_s vddb 0 sg13g2_buf_2
xbd14 d14 d14_s vddb 0 sg13g2_buf_2
xbd15 d15 d15_s vddb 0 sg13g2_buf_2

* TRIM CODE 4
vtrim_hi trim_hi 0 {vddh}
xbt0 trim0 0 vddb 0 sg13g2_buf_2
xbt1 trim1 0 vddb 0 sg13g2_buf_2
xbt2 trim2 trim_hi vddb 0 sg13g2_buf_2

* MACRO
xm clk cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 trim0 trim1 trim2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl vddh 0 sram16x16

* Q LOADS
xlq0 ql0 q0 vddb 0 sg13g2_buf_2
xcq0 q0 0 cparasitic c=10f
xlq1 ql1 q1 vddb 0 sg13g2_buf_2
xcq1 q1 0 cparasitic c=10f
xlq2 ql2 q2 vddb 0 sg13g2_buf_2
xcq2 q2 0 cparasitic c=10f
xlq3 ql3 q3 vddb 0 sg13g2_buf_2
xcq3 q3 0 cparasitic c=10f
xlq4 ql4 q4 vddb 0 sg13g2_buf_2
xcq4 q4 0 cparasitic c=10f
xlq5 ql5 q5 vddb 0 sg13g2_buf_2
xcq5 q5 0 cparasitic c=10f
xlq6 ql6 q6 vddb 0 sg13g2_buf_2
xcq6 q6 0 cparasitic c=10f
xlq7 ql7 q7 vddb 0 sg13g2_buf_2
xcq7 q7 0 cparasitic c=10f
xlq8 ql8 q8 vddb 0 sg13g2_buf_2
xcq8 q8 0 cparasitic c=10f
xlq9 ql9 q9 vddb 0 sg13g2_buf_2
xcq9 q9 0 cparasitic c=10f
xlq10 ql10 q10 vddb 0 sg13g2_buf_2
xcq10 q10 0 cparasitic c=10f
xlq11 ql11 q11 vddb 0 sg13g2_buf_2
xcq11 q11 0 cparasitic c=10f
xlq12 ql12 q12 vddb 0 sg13g2_buf_2
xcq12 q12 0 cparasitic c=10f
xlq13 ql13 q13 vddb 0 sg13g2_buf_2
xcq13 q13 0 cparasitic c=10f
xlq14 ql14 q14 vddb 0 sg13g2_buf_2
xcq14 q14 0 cparasitic c=10f
xlq15 ql15 q15 vddb 0 sg13g2_buf_2
xcq15 q15 0 cparasitic c=10f

* POWER-UP STATE OF THE ENABLE LATCHES
.ic v(xm.rden)=0 v(xm.xctrl.rdenb)={vdd} v(xm.wren)=0 v(xm.xctrl.wrenb)={vdd}

* POWER-UP STATE OF THE LEVEL CONVERTERS
.ic v(xm.xp0.xlc.hold)={vddh} v(xm.xp0.xlc.holdb)=0
.ic v(xm.xp1.xlc.hold)={vddh} v(xm.xp1.xlc.holdb)=0
.ic v(xm.xp2.xlc.hold)={vddh} v(xm.xp2.xlc.holdb)=0
.ic v(xm.xp3.xlc.hold)={vddh} v(xm.xp3.xlc.holdb)=0
.ic v(xm.xp4.xlc.hold)={vddh} v(xm.xp4.xlc.holdb)=0
.ic v(xm.xp5.xlc.hold)={vddh} v(xm.xp5.xlc.holdb)=0
.ic v(xm.xp6.xlc.hold)={vddh} v(xm.xp6.xlc.holdb)=0
.ic v(xm.xp7.xlc.hold)={vddh} v(xm.xp7.xlc.holdb)=0
.ic v(xm.xp8.xlc.hold)={vddh} v(xm.xp8.xlc.holdb)=0
.ic v(xm.xp9.xlc.hold)={vddh} v(xm.xp9.xlc.holdb)=0
.ic v(xm.xp10.xlc.hold)={vddh} v(xm.xp10.xlc.holdb)=0
.ic v(xm.xp11.xlc.hold)={vddh} v(xm.xp11.xlc.holdb)=0
.ic v(xm.xp12.xlc.hold)={vddh} v(xm.xp12.xlc.holdb)=0
.ic v(xm.xp13.xlc.hold)={vddh} v(xm.xp13.xlc.holdb)=0
.ic v(xm.xp14.xlc.hold)={vddh} v(xm.xp14.xlc.holdb)=0
.ic v(xm.xp15.xlc.hold)={vddh} v(xm.xp15.xlc.holdb)=0

* RUN
* The macro loosens the project's reltol, because the column bench carries the timing and
* split rows. Gear at 2e-3 read back the same as the project's setting, with clock to Q and
* power within 0.5% at tt and ss_cold. With the wire estimates its time step collapsed at the
* CLK input buffer at sf_cold and ss_cold under the project's trtol of 10, which suits
* trapezoidal integration; gear runs at ngspice's own trtol of 7, with which both runs went
* through. Trapezoidal integration stopped at that buffer at such tolerances, and gear at
* 5e-3 misread the read-all phase at tt.
* It starts from the presets (uic), since the operating point of the whole macro falls back
* to gmin stepping and took about a minute of every run.
.options reltol=2e-3 method=gear trtol=7
.tran 50p {pattern_stop} 0 200p uic
* The power window and supplies reach the control section as vectors. The measures sit
* there too, since netlist .meas cards make ngspice run the whole transient a second time
* after the control section.
.csparam power_from={power_from} power_to={power_to} vddl_v={vdd} vddh_v={vddh}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vvddl) i(vvdd) i(vvddb)
run
meas tran i_vddl avg i(vvddl) from=$&power_from to=$&power_to
meas tran i_vdd avg i(vvdd) from=$&power_from to=$&power_to
meas tran i_vddb avg i(vvddb) from=$&power_from to=$&power_to
let power_vddl_uw = -i_vddl * vddl_v * 1e6
let power_vdd_uw = -i_vdd * vddh_v * 1e6
let power_uw = power_vddl_uw + power_vdd_uw
let bench_drivers_uw = -i_vddb * vddh_v * 1e6
print power_vddl_uw power_vdd_uw power_uw bench_drivers_uw
let clk = v(clk)
let q0 = v(q0)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
let q8 = v(q8)
let q9 = v(q9)
let q10 = v(q10)
let q11 = v(q11)
let q12 = v(q12)
let q13 = v(q13)
let q14 = v(q14)
let q15 = v(q15)
wrdata macro.dat clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
