charge amplifier and lead loop gain in the signal phase
* ------------------------------------------------------------------------------
* stability.sp  loop gain and phase margin of both amplifier loops
* ------------------------------------------------------------------------------
.include $ROOT/spice/lead.spice

* ------------------------------------------------------------------------------
* supply, bias and switch levels
* ------------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Iref    vdd   iref  10u
Xbias   iref vcm nbias_ca pbias_ca ncas_ca pcas_ca nbias_ld pbias_ld ncas_ld pcas_ld nbias_cmp vcm_electrode vdd 0 bias_tree

Vlo     lo_src  0  0
Vhi     hi_src  0  {vdd}
Rlo     lo_src  lo 1k
Rhi     hi_src  hi 1k

* ------------------------------------------------------------------------------
* charge amplifier loop, broken at the Cf output plates
* ------------------------------------------------------------------------------
* The loop is rebuilt from the chargeamp devices because Cf has no port of
* its own. A replica Cf keeps its load on the OTA output.

* sense element, rotor held by its driver
Vrot    rot_src 0   {vdd}
Rrot    rot_src rot 2.7k
Crotp   rot   0     300f
Rwp     cap   elp   2.7k
Rwm     cam   elm   2.7k
Cparp   elp   0     300f
Cparm   elm   0     300f
Csnp    elp   rot   60f
Csnm    elm   rot   60f

Xca     cap cam outp outm cmfb_ca vcm lo hi nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 ota_fc
XCfp    cap   brk_a  sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
XCfm    cam   brk_b  sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
Vbrka   brk_a vcm   dc 0 ac 0.5
Vbrkb   brk_b vcm   dc 0 ac 0.5 180
XCfrp   outm  repl_a sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
XCfrm   outp  repl_b sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
Crepla  repl_a 0    400f
Creplb  repl_b 0    400f
Rrepla  repl_a vcm  1e12
Rreplb  repl_b vcm  1e12
Xrstp   outm  cap   lo hi vdd 0 tgate_sample
Xrstm   outp  cam   lo hi vdd 0 tgate_sample

* 2C tap into the real lead stage
XC2pa   sump  outp  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XC2pb   sump  outp  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XC2ma   sumn  outm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XC2mb   sumn  outm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Xlead   sump sumn ld_outp ld_outm cmfb_ld vcm lo hi lo hi nbias_ld pbias_ld ncas_ld pcas_ld vdd 0 lead
Ccmpp   ld_outp 0   30f
Ccmpm   ld_outm 0   30f

* after capacitors of the sampling bank
XCaap   aap_p1 aap_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCaam   aam_p1 aam_p2 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Xsaap1  outp  aap_p1  hi lo vdd 0 tgate_sample
Xsaap2  vcm   aap_p2  hi lo vdd 0 tgate_sample
Xsaam1  outm  aam_p1  hi lo vdd 0 tgate_sample
Xsaam2  vcm   aam_p2  hi lo vdd 0 tgate_sample
Cwoutp  outp  0     15f
Cwoutm  outm  0     15f

* ------------------------------------------------------------------------------
* lead loop with the dumping bank, broken at the CL output plates
* ------------------------------------------------------------------------------
* Rebuilt from the lead devices for the same reason. The 2C tap ends on vcm
* because the charge amplifier output is a low impedance here.
Xld     l_inp l_inm l_outp l_outm cmfb_l vcm lo hi nbias_ld pbias_ld ncas_ld pcas_ld vdd 0 ota_fc
XCosp   l_sump l_inp sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCosm   l_sumn l_inm sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCLp    l_sump brk_c sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCLm    l_sumn brk_d sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Vbrkc   brk_c vcm   dc 0 ac 0.5
Vbrkd   brk_d vcm   dc 0 ac 0.5 180
XCLrp   l_outm repl_c sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCLrm   l_outp repl_d sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Creplc  repl_c 0    1.3p
Crepld   repl_d 0    1.3p
Rreplc  repl_c vcm  1e12
Rrepld  repl_d vcm  1e12
Xrsp    vcm   l_sump lo hi vdd 0 tgate_sample
Xrsm    vcm   l_sumn lo hi vdd 0 tgate_sample
Xrip    l_outm l_inp lo hi vdd 0 tgate_sample
Xrim    l_outp l_inm lo hi vdd 0 tgate_sample
XCop    l_outp 0    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCom    l_outm 0    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Cwlp    l_outp 0    10f
Cwlm    l_outm 0    10f
Clcmpp  l_outp 0    30f
Clcmpm  l_outm 0    30f

* 2C tap and the dumping bank on each summing node
XT2pa   l_sump vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2pb   l_sump vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2ma   l_sumn vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2mb   l_sumn vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XDap    dap1 dap2   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XDbm    dbm1 dbm2   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XDam    dam1 dam2   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XDbp    dbp1 dbp2   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Xdap1   vcm   dap1   hi lo vdd 0 tgate_sample
Xdap2   l_sump dap2  hi lo vdd 0 tgate_sample
Xdbm1   vcm   dbm1   hi lo vdd 0 tgate_sample
Xdbm2   l_sump dbm2  hi lo vdd 0 tgate_sample
Xdam1   vcm   dam1   hi lo vdd 0 tgate_sample
Xdam2   l_sumn dam2  hi lo vdd 0 tgate_sample
Xdbp1   vcm   dbp1   hi lo vdd 0 tgate_sample
Xdbp2   l_sumn dbp2  hi lo vdd 0 tgate_sample

* ------------------------------------------------------------------------------
* reset loops, broken at the reset switch and Cf or CL output plates
* ------------------------------------------------------------------------------
* Both loops close through a reset switch with a feedback factor near 1. Their
* margins are printed for the datasheet and have no limit of their own.
Rwpe    rcap  relp  2.7k
Rwme    rcam  relm  2.7k
Cpre    relp  0     360f
Cmre    relm  0     360f
Xcr     rcap rcam routp routm cmfb_cr vcm lo hi nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 ota_fc
XCfe    rcap  brk_e  sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
XCff    rcam  brk_f  sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
Xrste   brk_e rcap  hi lo vdd 0 tgate_sample
Xrstf   brk_f rcam  hi lo vdd 0 tgate_sample
Vbrke   brk_e vcm   dc 0 ac 0.5
Vbrkf   brk_f vcm   dc 0 ac 0.5 180
XCfre   routm rrepl_e sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
XCfrf   routp rrepl_f sky130_fd_pr__cap_mim_m3_1 W=6.15 L=6.15 MF=1 m=1
Crre    rrepl_e 0   400f
Crrf    rrepl_f 0   400f
Rrre    rrepl_e vcm 1e12
Rrrf    rrepl_f vcm 1e12
XR2pa   routp vcm   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XR2pb   routp vcm   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XR2ma   routm vcm   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XR2mb   routm vcm   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XRbp    rbp1  rbp2  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XRap    rap1  rap2  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XRbm    rbm1  rbm2  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XRam    ram1  ram2  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Xsrbp1  routp rbp1  hi lo vdd 0 tgate_sample
Xsrbp2  vcm   rbp2  hi lo vdd 0 tgate_sample
Xsrap1  routp rap1  hi lo vdd 0 tgate_sample
Xsrap2  vcm   rap2  hi lo vdd 0 tgate_sample
Xsrbm1  routm rbm1  hi lo vdd 0 tgate_sample
Xsrbm2  vcm   rbm2  hi lo vdd 0 tgate_sample
Xsram1  routm ram1  hi lo vdd 0 tgate_sample
Xsram2  vcm   ram2  hi lo vdd 0 tgate_sample
Cwre    routp 0     15f
Cwrf    routm 0     15f

Xlr     r_inp r_inm r_outp r_outm cmfb_lr vcm lo hi nbias_ld pbias_ld ncas_ld pcas_ld vdd 0 ota_fc
XCosg   r_sump r_inp sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCosh   r_sumn r_inm sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCLg    r_sump r_outm sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCLh    r_sumn r_outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Xrsg    vcm   r_sump hi lo vdd 0 tgate_sample
Xrsh    vcm   r_sumn hi lo vdd 0 tgate_sample
Xrig    brk_g r_inp  hi lo vdd 0 tgate_sample
Xrih    brk_h r_inm  hi lo vdd 0 tgate_sample
Vbrkg   brk_g vcm   dc 0 ac 0.5
Vbrkh   brk_h vcm   dc 0 ac 0.5 180
XT2ga   r_sump vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2gb   r_sump vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2ha   r_sumn vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2hb   r_sumn vcm  sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCorp   r_outp 0    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCorm   r_outm 0    sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Cwrp    r_outp 0    40f
Cwrm    r_outm 0    40f

* ------------------------------------------------------------------------------
* operating point fixtures
* ------------------------------------------------------------------------------
* Floating nodes get their reset-phase DC through 1 GH, open at every test
* frequency, and each CMFB node gets an ideal CM loop in the same way.
Lca1    outm  cap   1e9
Lca2    outp  cam   1e9
Bcmca   fca   0     V = v(nbias_ca) + 20*(0.5*(v(outp)+v(outm)) - v(vcm))
Lcmca   fca   cmfb_ca 1e9
Lld1    sump  vcm   1e9
Lld2    sumn  vcm   1e9
Lld3    ld_outm xlead.inp 1e9
Lld4    ld_outp xlead.inm 1e9
Bcmld   fld   0     V = v(nbias_ld) + 20*(0.5*(v(ld_outp)+v(ld_outm)) - v(vcm))
Lcmld   fld   cmfb_ld 1e9
Ll1     l_outm l_inp 1e9
Ll2     l_outp l_inm 1e9
Ll3     l_sump vcm  1e9
Ll4     l_sumn vcm  1e9
Bcml    fl    0     V = v(nbias_ld) + 20*(0.5*(v(l_outp)+v(l_outm)) - v(vcm))
Lcml    fl    cmfb_l 1e9
Lcr1    routm rcap  1e9
Lcr2    routp rcam  1e9
Bcmcr   fcr   0     V = v(nbias_ca) + 20*(0.5*(v(routp)+v(routm)) - v(vcm))
Lcmcr   fcr   cmfb_cr 1e9
Llr1    r_outm r_inp 1e9
Llr2    r_outp r_inm 1e9
Bcmlr   flr   0     V = v(nbias_ld) + 20*(0.5*(v(r_outp)+v(r_outm)) - v(vcm))
Lcmlr   flr   cmfb_lr 1e9

* A floating bank plate between two closed switches left the operating point
* of the extracted OTA singular at ss_cold. 1 TOhm from every node to ground
* sits far below the 1 kHz start of the sweep.
.option rshunt=1e12

* With the replicas' switches as small as the product's, gmin and source
* stepping still failed at some corners. A start near the operating point at
* tt (common mode about 0.53 vdd, biases from the bias tree) lets them finish.
* It sets only where Newton begins, not where it ends.
.nodeset v(vcm)={0.53*vdd} v(iref)=0.73
+ v(nbias_ca)=0.73 v(pbias_ca)={vdd-0.67} v(ncas_ca)=1.21 v(pcas_ca)={vdd-1.07}
+ v(nbias_ld)=0.71 v(pbias_ld)={vdd-0.64} v(ncas_ld)=1.12 v(pcas_ld)={vdd-1.0}
+ v(nbias_cmp)=0.73 v(vcm_electrode)={0.55*vdd}
+ v(xbias.nbias_ca_tail)=0.4 v(xbias.ncas_ca_unit)=0.4 v(xbias.nbias_ld_tail)=0.35
+ v(xbias.nbias_ca_feed)={vdd-0.3} v(xbias.ncas_ca_feed)={vdd-0.3} v(xbias.nbias_ld_feed)={vdd-0.3}
+ v(outp)={0.53*vdd} v(outm)={0.53*vdd} v(routp)={0.53*vdd} v(routm)={0.53*vdd}
+ v(r_outp)={0.53*vdd} v(r_outm)={0.53*vdd} v(l_outp)={0.53*vdd} v(l_outm)={0.53*vdd}
+ v(ld_outp)={0.53*vdd} v(ld_outm)={0.53*vdd}
+ v(cmfb_ca)=0.72 v(cmfb_ld)=0.70 v(cmfb_l)=0.70 v(cmfb_cr)=0.72 v(cmfb_lr)=0.70

.control
set num_threads=1
save outp outm brk_a brk_b l_outp l_outm brk_c brk_d routp routm brk_e brk_f r_outp r_outm brk_g brk_h
ac dec 50 1k 2g

let tca = -(v(outm) - v(outp)) / (v(brk_a) - v(brk_b))
let tld = -(v(l_outm) - v(l_outp)) / (v(brk_c) - v(brk_d))
let magca = db(tca)
let magld = db(tld)
let phca = 180/pi*cph(tca)
let phld = 180/pi*cph(tld)
let tcr = -(v(routm) - v(routp)) / (v(brk_e) - v(brk_f))
let tlr = -(v(r_outm) - v(r_outp)) / (v(brk_g) - v(brk_h))
let magcr = db(tcr)
let maglr = db(tlr)
let phcr = 180/pi*cph(tcr)
let phlr = 180/pi*cph(tlr)

let fca = -1
let fld = -1
meas ac fca when magca=0 fall=1
meas ac fld when magld=0 fall=1
if fca = -1
  echo "error: charge amplifier loop gain never crosses 0 dB"
  quit 1
end
if fld = -1
  echo "error: lead loop gain never crosses 0 dB"
  quit 1
end
let pca = -999
let pld = -999
meas ac pca find phca at=fca
meas ac pld find phld at=fld
if pca = -999
  echo "error: charge amplifier phase not measured"
  quit 1
end
if pld = -999
  echo "error: lead phase not measured"
  quit 1
end
let fcr = -1
let flr = -1
meas ac fcr when magcr=0 fall=1
meas ac flr when maglr=0 fall=1
if fcr = -1
  echo "error: charge amplifier reset loop never crosses 0 dB"
  quit 1
end
if flr = -1
  echo "error: lead reset loop never crosses 0 dB"
  quit 1
end
let pcr = -999
let plr = -999
meas ac pcr find phcr at=fcr
meas ac plr find phlr at=flr
if pcr = -999
  echo "error: charge amplifier reset phase not measured"
  quit 1
end
if plr = -999
  echo "error: lead reset phase not measured"
  quit 1
end
let ca_reset_pm_deg = 180 + pcr
let lead_reset_pm_deg = 180 + plr
echo "ca_reset_pm_deg = $&ca_reset_pm_deg"
echo "lead_reset_pm_deg = $&lead_reset_pm_deg"
let ca_pm_deg = 180 + pca
let lead_pm_deg = 180 + pld
let ca_crossover_mhz = fca/1e6
let lead_crossover_mhz = fld/1e6
echo "ca_crossover_mhz = $&ca_crossover_mhz"
echo "lead_crossover_mhz = $&lead_crossover_mhz"
echo "ca_pm_deg = $&ca_pm_deg"
echo "lead_pm_deg = $&lead_pm_deg"
.endc
.end
