SAFLO mux off-path leakage
* ============================================================================
* m6_mux_leak.sp    Off-path leakage of one column mux path
* ============================================================================

* every path off; col[0] is the measured path, the others sit at the bus level
vdda vdda 0 {vdd}
vsel sel 0 0
vbus bus 0 1.5
vcol col0 0 0.3
vrest rest 0 1.5

xmux col0 rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ bus vdda 0 colmux

* Each sweep has col[0] at 0.3 V and 1.5 V. The change in bus current is the
* channel leakage of the off path; the bus current with col[0] at the bus level
* is the bus-side junction leakage of all 16 paths, a sixteenth of it per path.
.control
set num_threads=1
dc vcol 0.3 1.5 1.2
let channel = abs(i(vbus)[0] - i(vbus)[1])
let junction = abs(i(vbus)[1]) / 16
let leak_high_bus = (channel + junction) * 1e9
set high = "$&leak_high_bus"
print leak_high_bus

alter vbus dc=0.3
alter vrest dc=0.3
dc vcol 0.3 1.5 1.2
let channel = abs(i(vbus)[1] - i(vbus)[0])
let junction = abs(i(vbus)[0]) / 16
let leak_low_bus = (channel + junction) * 1e9
print leak_low_bus

let leak_na = leak_low_bus
if leak_low_bus < $high
  let leak_na = $high
end
print leak_na
.endc
