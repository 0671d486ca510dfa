sram_array standby current, the drawn array alone

* SUPPLIES
vvddl vddl 0 {vdd}
vvss vss 0 0

* ARRAY
* Wordlines low and footers on, so every VGND sits at VSS. The bitlines sit at VDDL as the
* precharge holds them in standby, and their leakage is counted with the array's.
xarray
+ vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vddl vddl vss sram_array

* CHECKERBOARD
* Even rows hold 0x5555 and odd rows 0xAAAA, bit i in column i, as in benches/standby.sp.
.include standby_ic.spice

.tran 0.1n 20n 0 0.5n

.control
run

* DATA CHECK
* The current is printed only when every cell still holds its checkerboard bit. The storage
* nodes are named as in the extracted, flat netlist (xcol0/xc0/q becomes xcol0_xc0_q).
let lost = 0
let margin_mv = 1e3
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let state = v(xarray.xcol{$i}_xc{$r}_q) - v(xarray.xcol{$i}_xc{$r}_qb)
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

* CURRENT FROM VDDL, after the nodes settle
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
