known edges for the delay and slew measures

* input rises through 0.9 V at 150 ps and falls through it at 1.05 ns
Vin in 0 pwl(0 0 100p 0 200p 1.8 1n 1.8 1.1n 0)
* output falls through 0.9 V at 350 ps (80% at 320 ps, 20% at 380 ps)
* and rises through it at 1.35 ns (20% at 1.32 ns, 80% at 1.38 ns)
Vout out 0 pwl(0 1.8 300p 1.8 400p 0 1.3n 0 1.4n 1.8)
Rin in 0 1k
Rout out 0 1k

.end
