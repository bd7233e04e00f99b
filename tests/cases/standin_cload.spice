* Stand-in bench load: a plain capacitor
.subckt verdrop_cload TOP BOT cload=50p
c1 TOP BOT {cload}
.ends
