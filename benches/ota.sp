ota_fc open-loop DC gain with the charge amplifier load
* ------------------------------------------------------------------------------
* ota.sp  ota_fc open-loop gain into the charge amplifier load
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------------------
Vdd     vdd  0     {vdd}
Iref    vdd  iref  10u
Xbias   iref vcm nbias_ca pbias_ca ncas_ca pcas_ca nbias_ld pbias_ld ncas_ld pcas_ld nbias_cmp vcm_electrode vdd 0 bias_tree

* CMFB held idle
Vrfsh   rfsh_src   0  0
Vrfshb  rfshb_src  0  {vdd}
Rrfsh   rfsh_src   rfsh   1k
Rrfshb  rfshb_src  rfsh_b 1k

* ------------------------------------------------------------------------------
* device under test with 1 pF per side
* ------------------------------------------------------------------------------
Xdut    inp inm outp outm cmfb vcm rfsh rfsh_b nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 ota_fc
Xloadp  outp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xloadm  outm 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* The SC CMFB leaves cmfb without a DC path, so a fixture behind 1 GH sets the
* operating point and stays open at the test frequency.
Bfix    fix   0     V = v(nbias_ca) + 20*(0.5*(v(outp)+v(outm)) - v(vcm))
Lfix    fix   cmfb  1e9

* DC feedback through 1 GH, AC drive through 1 F
Lfbp    outm  inp   1e9
Lfbm    outp  inm   1e9
Cacp    drvp  inp   1
Cacm    drvm  inm   1
Vdrvp   drvp  0     dc 0 ac 0.5
Vdrvm   drvm  0     dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* second copy with the input common mode 0.3 V above vcm
* ------------------------------------------------------------------------------
* The charge amplifier input rises by up to 0.26 V in the sense phase, so the
* input pair must still be saturated here.
Xhi     hinp hinm houtp houtm hcmfb vcm rfsh rfsh_b nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 ota_fc
Xhloadp houtp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xhloadm houtm 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Bhfix   hfix  0     V = v(nbias_ca) + 20*(0.5*(v(houtp)+v(houtm)) - v(vcm))
Lhfix   hfix  hcmfb 1e9
Lhfbp   houtm hshp  1e9
Lhfbm   houtp hshm  1e9
Vhshp   hinp  hshp  0.3
Vhshm   hinm  hshm  0.3
Chacp   drvp  hinp  1
Chacm   drvm  hinm  1

.control
set num_threads=1
save outp outm inp inm houtp houtm hinp hinm
ac dec 20 1 1g
let gain = db((v(outp) - v(outm)) / (v(inp) - v(inm)))
let gainhi = db((v(houtp) - v(houtm)) / (v(hinp) - v(hinm)))
wrdata ota_ac.dat gain 180/pi*cph((v(outp)-v(outm))/(v(inp)-v(inm)))
let a0 = -1e30
let a0hi = -1e30
let funity = -1e30
meas ac a0 find gain at=10
meas ac a0hi find gainhi at=10
meas ac funity when gain=0
if a0 = -1e30
  echo "error: gain not measured"
  quit 1
end
if a0hi = -1e30
  echo "error: gain at the high input common mode not measured"
  quit 1
end
if funity = -1e30
  echo "error: unity-gain frequency not measured"
  quit 1
end
let gain_db = a0
let gain_hicm_db = a0hi
let unity_mhz = funity/1e6
echo "unity_mhz = $&unity_mhz"
echo "gain_hicm_db = $&gain_hicm_db"
echo "gain_db = $&gain_db"
.endc
.end
