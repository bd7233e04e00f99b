* Stand-in regulator: VOUT follows a written waveform through the step train
* The same deviations as step_deep_first.spice in the other order: rises of 25 and 40 mV after r2
* and r4, releases rising 60 and 90 mV after f2 and f4, dips of 50 and 80 mV after r3 and r5,
* and drops of 30 and 45 mV after f3 and f5.
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.2
+ {r2} 1.2 {r2+50n} 1.225 {r2+150n} 1.2
+ {f2} 1.2 {f2+50n} 1.26 {f2+150n} 1.2
+ {r3} 1.2 {r3+50n} 1.15 {r3+150n} 1.2
+ {f3} 1.2 {f3+50n} 1.17 {f3+150n} 1.2
+ {r4} 1.2 {r4+50n} 1.24 {r4+150n} 1.2
+ {f4} 1.2 {f4+50n} 1.29 {f4+150n} 1.2
+ {r5} 1.2 {r5+50n} 1.12 {r5+150n} 1.2
+ {f5} 1.2 {f5+50n} 1.155 {f5+150n} 1.2)
.ends
