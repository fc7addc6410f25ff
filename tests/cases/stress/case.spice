stress case with one device of each kind
* The stress tests run this deck with the kit's osdi lines in .spiceinit and num_threads=1:
*   ngspice -b case.spice > run.log 2>&1
* The check lines echo ngspice's own extremes for the test to compare against.
.param vcc=2.5 vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.subckt case_load in ck_tail vcc vss
* small pMOS so that ck_tail follows the input
xp1 ck_tail in vcc vcc sg13_lv_pmos w=0.5u l=0.13u ng=1
r2 ck_tail vss 20k
.ends

.subckt case in_p out bias vcc vss
* follower into the nMOS source, Vce well above 1.6 V on purpose
xq1 out in_p tail1 vss npn13G2 Nx=1
r1 vcc out 1k
* tail source at a fixed gate
xm1 tail1 bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1
x3 in_p ck_tail vcc vss case_load
.ends

vcc vcc 0 {vcc}
vin in 0 sin(1.6 0.3 1g)
vbias bias 0 0.7
xdut in out bias vcc 0 case

.control
save all
tran 25p 1n
let vce = v(out) - v(xdut.tail1)
let nmos_dg = abs(v(xdut.tail1) - v(bias))
let nmos_d = v(xdut.tail1)
let pmos_gd = abs(v(in) - v(xdut.ck_tail))
let pmos_sd = abs(v(vcc) - v(xdut.ck_tail))
let pmos_sg = abs(v(vcc) - v(in))
let check_vce = vecmax(vce)
let check_nmos_dg = vecmax(nmos_dg)
let check_nmos_d = vecmax(nmos_d)
let check_pmos_gd = vecmax(pmos_gd)
let check_pmos_sd = vecmax(pmos_sd)
let check_pmos_sg = vecmax(pmos_sg)
let check_tail1 = vecmin(v(xdut.tail1))
let check_ck_tail = vecmin(v(xdut.ck_tail))
echo "check vce $&check_vce"
echo "check nmos dg $&check_nmos_dg d $&check_nmos_d"
echo "check pmos gd $&check_pmos_gd sd $&check_pmos_sd sg $&check_pmos_sg"
echo "check tail1 $&check_tail1 ck_tail $&check_ck_tail"
set filetype=ascii
write stress.raw
listing e
.endc
.end
