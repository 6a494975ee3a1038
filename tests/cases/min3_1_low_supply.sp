min3_1 A-to-Y delay at low supply

* models and the extracted cell, written by run_case in tests/common.tcl
.include setup.spice

.param supply=1.8

* DEVICE UNDER TEST
Xcell A B C 0 0 VPWR VPWR Y min3_1
Cload Y 0 5f

* SUPPLY AND INPUTS
Vsupply VPWR 0 {supply}
Vb B 0 {supply}
Vc C 0 0
* full swing in 66.7 ps is 40 ps 20-80% at any supply
Va A 0 PULSE(0 {supply} 100p 66.7p 66.7p 5n 20n)

.control
set num_threads=1
* these two act on parsing only from a .spiceinit beside the deck
set ngbehavior=hsa
set ng_nomodcheck

* SUPPLY AND TEMPERATURE POINTS
compose supplies values 1.8 0.9 1.6 0.9
compose temperatures values 25 25 100 100

* DELAY SWEEP
let point = 0
while point < length(supplies)
  let supply = supplies[point]
  let temperature = temperatures[point]
  let half = supply / 2
  alterparam supply = $&supply
  reset
  option temp = $&temperature
  tran 1p 10.2n 0 1p
  meas tran fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  echo "supply $&supply V temp $&temperature C rise $&rise_delay fall $&fall_delay"
  destroy all
  let point = point + 1
end
quit
.endc

.end
