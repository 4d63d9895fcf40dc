NESTAR device parameters for the core equations
* nfet W = L = 4, drain at 0.6 V, for n, VT0 and ISQ (gm/ID method, if = 3)
vdn dn 0 0.6
vgn gn 0 0.3
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt W = L = 4, source at 1 V, drain at 0.4 V, for the same parameters of the lvt pairs.
* The gate starts 0.4 V above the source, since a fast lvt passes nA at zero drive.
vsp sp 0 1.0
vdp dp 0 0.4
vgp gp 0 0.7
XMP dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet diodes at 1 nA per square, L = 1, 2, 4, 8
in1 0 n1 1n
XN1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
in2 0 n2 2n
XN2 n2 n2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
in4 0 n4 1n
XN4 n4 n4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
in8 0 n8 0.5n
XN8 n8 n8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet and lvt diodes at 1 nA, W = L = 4
ip1 dp1 0 1n
XP1 dp1 dp1 0 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip2 dp2 0 1n
XP2 dp2 dp2 0 0 sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt off current at zero gate drive, W = L = 4
vpx px 0 -1
XP3 px 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PNP emitter current source
ie1 0 e1 4n
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
Btemp tnode 0 V = temper
.control
op
let phit = 8.617333e-5*(273.15 + v(tnode))
set phitv = $&phit
let vgs_l1 = v(n1)
let vgs_l2 = v(n2)
let vgs_l4 = v(n4)
let vgs_l8 = v(n8)
let vsg_lvt = -v(dp1)
let vsg_pfet = -v(dp2)
let ioff_lvt_pa = abs(i(vpx))*1e12
let ve_4n = v(e1)
print phit vgs_l1 vgs_l2 vgs_l4 vgs_l8 vsg_lvt vsg_pfet ioff_lvt_pa ve_4n
dc vgn 0 1.0 0.002
let id = -i(vdn)
let gm = deriv(id)
let ngm = id/(gm*$phitv)
meas dc n_wi find ngm when id=1e-10
let r = gm*$phitv*n_wi/id
meas dc vt0 find v(gn) when r=0.6666667 cross=last
meas dc is3 find id when r=0.6666667 cross=last
let isq_na = is3/3*1e9
print n_wi vt0 isq_na
dc vgp 1.4 0 -0.002
let idp = i(vdp)
let vsg = 1.0 - v(gp)
let gmp = deriv(idp)/deriv(vsg)
let ngmp = idp/(gmp*$phitv + 1e-30)
meas dc n_lvt find ngmp when idp=1e-10
let rp = gmp*$phitv*n_lvt/(idp + 1e-30)
meas dc vt0_lvt find vsg when rp=0.6666667 cross=last
meas dc is3_lvt find idp when rp=0.6666667 cross=last
let isq_lvt_na = is3_lvt/3*1e9
print n_lvt vt0_lvt isq_lvt_na
dc ie1 0.5n 40n 0.5n
meas dc va find v(e1) at=1n
meas dc vb find v(e1) at=10n
let m = (vb-va)/($phitv*2.302585)
let ise_aa = 1e-9/exp(va/(m*$phitv))*1e18
print m ise_aa
.endc
.end
