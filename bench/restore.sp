NESTAR restoring current: VREF held by a source from 0 V to the supply
.include cells/nestar.spice

Vsupply supply 0 PWL(0 0 100u {vdd})
Rsupply supply vdd 10

Xref vdd 0 vref ve vg1 icopy nestar_ref

* LOADS
* Customer load on vref, wire and mux input estimates, and the open itest switch
* on icopy. icopy is held at 0.5 V, so its current is one mirror unit.
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_vref vref 0 55f
Cwire_ve ve 0 10f
Cwire_vg1 vg1 0 10f
Cwire_icopy icopy 0 10f
Vicopy icopy 0 0.5

* HOLDING SOURCE
* Open (1e15 Ohm) for the live run, then 1 kOhm for the staircase
Vhold hold 0 PWL(0 0 1 0)
Rhold hold vref 1e15

.control
save vref v(vdd) i(vsupply) i(vhold) i(vicopy) v(xref.fire) v(ve)

* LIVE CORE
tran 2u 4m 0 20u uic
let idd = -i(vsupply)
let unit = i(vicopy)
meas tran idd_live avg idd from=3.5m to=4m
meas tran vdd_live find v(vdd) at=4m
meas tran fire_live find v(xref.fire) at=4m
meas tran vref_live find v(vref) at=4m
meas tran ve_live find v(ve) at=4m
meas tran unit_live avg unit from=3.5m to=4m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat
echo "unit_a $&unit_live" >> alive.dat

* STAIRCASE
* 50 mV steps from 50 mV below the live value down to 0 V, then from 50 mV above
* it up to the supply, 1 ms each after a fresh start-up with VREF held at its live
* value. The levels live in the const plot, so that the second transient can read them.
let livev = vref_live
let topv = vdd_live
setplot const
let live = tran1.livev
let top = tran1.topv
let step = 0.05
let dwell = 1m
let nlow = floor((live - 0.05) / step) + 1
let nhigh = floor((top - live - 0.05) / step) + 1
let npts = nlow + nhigh
let levels = vector(npts)
let k = 0
while k < nlow
  let levels[k] = max(live - 0.05 - k * step, 0)
  let k = k + 1
end
let j = 0
while j < nhigh
  let levels[nlow + j] = min(live + 0.05 + j * step, top)
  let j = j + 1
end
let levels[nlow - 1] = 0
let levels[npts - 1] = top
let start = 3m
let pwl = vector(4 * npts + 4)
let pwl[0] = 0
let pwl[1] = live
let pwl[2] = start
let pwl[3] = live
let k = 0
while k < npts
  let t0 = start + k * dwell
  let pwl[4 + 4 * k] = t0 + 10u
  let pwl[5 + 4 * k] = levels[k]
  let pwl[6 + 4 * k] = t0 + dwell
  let pwl[7 + 4 * k] = levels[k]
  let k = k + 1
end
alter @vhold[pwl] = pwl
alter rhold resistance = 1k
let tstop = start + npts * dwell
tran 2u $&tstop 0 20u uic

* One line a step: held level, VREF and the current that the reference pushes
* out of its vref pin into the source, averaged over the last fifth of the step
echo "level vref current" > restore.dat
let k = 0
while k < npts
  let ta = start + (k + 0.8) * dwell
  let tb = start + (k + 1) * dwell
  meas tran ipt avg i(vhold) from=$&ta to=$&tb
  meas tran vpt avg v(vref) from=$&ta to=$&tb
  let lv = levels[k]
  echo "$&lv $&vpt $&ipt" >> restore.dat
  let k = k + 1
end
.endc
.end
