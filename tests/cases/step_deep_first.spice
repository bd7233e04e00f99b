* Stand-in regulator: VOUT follows a written waveform through the step train
* Worst deviation of each kind comes first: rises of 40 and 25 mV after r2 and r4, releases
* rising 90 and 60 mV after f2 and f4, dips of 80 and 50 mV after r3 and r5, and drops of 45 and
* 30 mV after the releases f3 and f5.
.subckt verdrop_ldo VIN VOUT VSS VREF
rq VIN VSS 400k
vwave VOUT VSS pwl(0 1.2
+ {r2} 1.2 {r2+50n} 1.24 {r2+150n} 1.2
+ {f2} 1.2 {f2+50n} 1.29 {f2+150n} 1.2
+ {r3} 1.2 {r3+50n} 1.12 {r3+150n} 1.2
+ {f3} 1.2 {f3+50n} 1.155 {f3+150n} 1.2
+ {r4} 1.2 {r4+50n} 1.225 {r4+150n} 1.2
+ {f4} 1.2 {f4+50n} 1.26 {f4+150n} 1.2
+ {r5} 1.2 {r5+50n} 1.15 {r5+150n} 1.2
+ {f5} 1.2 {f5+50n} 1.17 {f5+150n} 1.2)
.ends
