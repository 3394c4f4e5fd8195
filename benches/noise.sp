noise at the comparator input from .noise plus kT/C terms
* ------------------------------------------------------------------------------
* noise.sp  noise estimate at the comparator input
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so vn_mv is an estimate. Each amplifier is held in the
* configuration it has when its output is sampled, its .noise is integrated
* from the CDS high-pass corner to far above its bandwidth, and the sampled
* kT/C terms that CDS does not cancel are added by hand in the control block.
.include $ROOT/spice/chargeamp.spice
.include $ROOT/spice/lead.spice

* ------------------------------------------------------------------------------
* supply, bias and switch levels
* ------------------------------------------------------------------------------
Vdd     vdd     0     {vdd}
Iref    vdd     iref  10u
Xbias   iref vcm nbias_ca pbias_ca ncas_ca pcas_ca nbias_ld pbias_ld ncas_ld pcas_ld nbias_cmp vcm_electrode vdd 0 bias_tree

Vlo     lo_src  0     0
Vhi     hi_src  0     {vdd}
Rlo     lo_src  lo    1k
Rhi     hi_src  hi    1k

* absolute temperature for kT
Btemp   tkelvin 0     V = temper + 273.15

* ------------------------------------------------------------------------------
* charge amplifier during the after-sample of bank a
* ------------------------------------------------------------------------------
* The sense switches are closed and the rotor is held at vdd by its driver.
* Bank b dumps in this period into lead summing nodes that sit at vcm.
Xdrv    rotor stator_p stator_n cap cam lo hi hi lo lo hi hi lo lo hi lo hi lo hi vcm vdd 0 electrode_driver

* sense element at null
Vsig    stator_p wire_p 0 ac 1
Rwirep  wire_p  elp   2.7k
Rwirem  stator_n elm  2.7k
Rwirer  rotor   elr   2.7k
Cparp   elp     0     300f
Cparm   elm     0     300f
Cparr   elr     0     300f
Csnp    elp     elr   60f
Csnm    elm     elr   60f

Xca     cap cam ca_outp ca_outm vcm vcm ca_cmfb vcm lo hi
+       lo hi lo hi hi lo lo hi
+       lo hi lo hi hi lo lo hi
+       lo hi hi lo lo hi nbias_ca pbias_ca ncas_ca pcas_ca vdd 0 chargeamp

* ------------------------------------------------------------------------------
* lead stage during the dump of bank a
* ------------------------------------------------------------------------------
* The 2C tap ends on vcm because the charge amplifier output is a low
* impedance. The comparator it drives is the load.
Xlead   sump sumn ld_outp ld_outm ld_cmfb vcm lo hi lo hi nbias_ld pbias_ld ncas_ld pcas_ld vdd 0 lead

Vlsig   tap_p   vcm   0 ac 1
XT2pa   sump    tap_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2pb   sump    tap_p sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2ma   sumn    vcm   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XT2mb   sumn    vcm   sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

* dumping bank, before and after units on each summing node
XDbp    dbp1 dbp2     sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XDbm    dbm1 dbm2     sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XDap    dap1 dap2     sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XDam    dam1 dam2     sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
Xdbp1   vcm     dbp1  hi lo vdd 0 tgate_sample
Xdbp2   sumn    dbp2  hi lo vdd 0 tgate_sample
Xdbm1   vcm     dbm1  hi lo vdd 0 tgate_sample
Xdbm2   sump    dbm2  hi lo vdd 0 tgate_sample
Xdap1   vcm     dap1  hi lo vdd 0 tgate_sample
Xdap2   sump    dap2  hi lo vdd 0 tgate_sample
Xdam1   vcm     dam1  hi lo vdd 0 tgate_sample
Xdam2   sumn    dam2  hi lo vdd 0 tgate_sample
Cwsump  sump    0     10f
Cwsumn  sumn    0     10f

Xcmpl   ld_outp ld_outm lo hi lo hi ql qbl nbias_cmp vcm vdd 0 comparator
Cql     ql      0     2f
Cqbl    qbl     0     2f

* ------------------------------------------------------------------------------
* comparator with its inputs at vcm
* ------------------------------------------------------------------------------
* zero is open as at evaluation. Iint carries no DC and reads the capacitance
* of the integration node dp, taken in precharge because a latch has no
* steady operating point while it evaluates.
Vcsig   cmp_in  vcm   0 ac 1
Xcmp    cmp_in vcm lo hi lo hi qc qbc nbias_cmp vcm vdd 0 comparator
Cqc     qc      0     2f
Cqbc    qbc     0     2f
Iint    0       xcmp.dp 0 ac 1

* ------------------------------------------------------------------------------
* poly resistor check
* ------------------------------------------------------------------------------
* Same device as the preamplifier load. Its noise must match 4kTR.
Ipoly   0       rpoly 1u ac 1
XRpoly  rpoly   0 0   sky130_fd_pr__res_high_po W=0.35 L=70 mult=1 m=1

* ------------------------------------------------------------------------------
* operating point fixtures
* ------------------------------------------------------------------------------
* Floating nodes get their reset-phase DC through 1 GH, open over the whole
* noise band, and each CMFB node gets an ideal CM loop in the same way.
Lca1    ca_outm cap   1e9
Lca2    ca_outp cam   1e9
Bcmca   fca     0     V = v(nbias_ca) + 20*(0.5*(v(ca_outp)+v(ca_outm)) - v(vcm))
Lcmca   fca     ca_cmfb 1e9

Lld1    sump    vcm   1e9
Lld2    sumn    vcm   1e9
Lld3    ld_outm xlead.inp 1e9
Lld4    ld_outp xlead.inm 1e9
Bcmld   fld     0     V = v(nbias_ld) + 20*(0.5*(v(ld_outp)+v(ld_outm)) - v(vcm))
Lcmld   fld     ld_cmfb 1e9

Lsal1   xcmpl.sa_p vcm 1e9
Lsal2   xcmpl.sa_n vcm 1e9
Lsa1    xcmp.sa_p  vcm 1e9
Lsa2    xcmp.sa_n  vcm 1e9

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse

* ------------------------------------------------------------------------------
* band and capacitors
* ------------------------------------------------------------------------------
* The band starts at 1/(2 pi 433 ns), the CDS high-pass corner.
let fstart  = 1/(2*pi*433e-9)
let fstop   = 2e9
let boltz   = 1.380649e-23

* lead units, OTA gate about Cos/15, preamp storage capacitor
let cunit   = 250e-15
let coffset = 0.74e-12
let cload   = 250e-15
let cgate   = 50e-15
let cstore  = 0.29e-12
set fstart  = "$&fstart"
set fstop   = "$&fstop"

* ------------------------------------------------------------------------------
* operating point
* ------------------------------------------------------------------------------
op
let kt = boltz*v(tkelvin)
let rpoly = v(rpoly)/1e-6
if kt > 1e-21
  set kt = "$&kt"
else
  echo "error: temperature not read"
  quit 1
end
if rpoly > 1e3
  set rpoly = "$&rpoly"
else
  echo "error: poly resistor has no resistance"
  quit 1
end
let ca_cm = 0.5*(v(ca_outp) + v(ca_outm)) - v(vcm)
let ld_cm = 0.5*(v(ld_outp) + v(ld_outm)) - v(vcm)
if abs(ca_cm) > 0.1
  echo "error: charge amplifier output common mode is off by $&ca_cm V"
  quit 1
end
if abs(ld_cm) > 0.1
  echo "error: lead output common mode is off by $&ld_cm V"
  quit 1
end

* ------------------------------------------------------------------------------
* charge amplifier
* ------------------------------------------------------------------------------
noise v(ca_outp, ca_outm) Vsig dec 40 $fstart $fstop 1
let ca = onoise_total
let wire = sqrt(onoise_total_rwirep^2 + onoise_total_rwirem^2 + onoise_total_rwirer^2)
if ca > 0
  set ca = "$&ca"
else
  echo "error: charge amplifier noise not computed"
  quit 1
end
if wire > 0
  set wire = "$&wire"
else
  echo "error: wiring resistors make no noise"
  quit 1
end

* ------------------------------------------------------------------------------
* lead stage
* ------------------------------------------------------------------------------
noise v(ld_outp, ld_outm) Vlsig dec 40 $fstart $fstop
let lead = onoise_total
if lead > 0
  set lead = "$&lead"
else
  echo "error: lead noise not computed"
  quit 1
end

* ------------------------------------------------------------------------------
* preamplifier
* ------------------------------------------------------------------------------
* The gain is the ratio of output to input density at the first point.
noise v(xcmp.pre_p, xcmp.pre_n) Vcsig dec 40 $fstart $fstop
let preout = onoise_total
if preout > 0
  set preout = "$&preout"
else
  echo "error: preamplifier noise not computed"
  quit 1
end
setplot previous
let pregain = onoise_spectrum[0]/inoise_spectrum[0]
if pregain > 1
  set pregain = "$&pregain"
else
  echo "error: preamplifier gain not measured"
  quit 1
end

* ------------------------------------------------------------------------------
* poly resistor density at 100 kHz
* ------------------------------------------------------------------------------
noise v(rpoly) Ipoly dec 1 100k 1meg
setplot previous
let polydensity = onoise_spectrum[0]
if polydensity > 0
  set polydensity = "$&polydensity"
else
  echo "error: poly resistor makes no noise"
  quit 1
end

* ------------------------------------------------------------------------------
* StrongARM integration node
* ------------------------------------------------------------------------------
ac lin 1 10meg 10meg
let cint = imag(1/v(xcmp.dp))/(2*pi*10e6)
if cint > 1e-15
  set cint = "$&cint"
else
  echo "error: integration node capacitance not measured"
  quit 1
end

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
* kT/C terms at the lead output, differential, with C = CL:
*   bank    4 kT/C                       four units dump, one to each output
*   CL      2 kT (Cos + CL + 2C) / CL^2  summing node charge frozen at release
*   Cos     2 kT Cin / Cos^2 * G^2       OTA input charge frozen at release
* with Cin = Cgate + Cos (CL + 2C)/(Cos + CL + 2C) and the noise gain of the
* evaluation G = (Cos + CL + 4C)/CL, the dumping bank being then connected.
* The preamplifier output noise is sampled at the release of zero and again at
* evaluation, so it counts twice. The storage capacitor's kT/C and the
* StrongARM term kT/Cint on each side are referred through the preamp gain.
let kt          = $kt
let gain_lead   = (coffset + cload + 4*cunit)/cload
let cin         = cgate + coffset*(cload + 2*cunit)/(coffset + cload + 2*cunit)
let var_bank    = 4*kt/cunit
let var_cl      = 2*kt*(coffset + cload + 2*cunit)/cload^2
let var_cos     = 2*kt*cin/coffset^2*gain_lead^2
let var_pre     = 2*($preout/$pregain)^2
let var_latch   = 2*kt*(1/cstore + 1/$cint)/$pregain^2

let ca_mv       = 1e3*$ca
let ca_term_mv  = sqrt(10)*ca_mv
let wire_mv     = 1e3*sqrt(10)*$wire
let lead_mv     = 1e3*$lead
let ktc_mv      = 1e3*sqrt(var_bank + var_cl + var_cos)
let cmp_mv      = 1e3*sqrt(var_pre + var_latch)
let vn_mv       = sqrt(ca_term_mv^2 + lead_mv^2 + ktc_mv^2 + cmp_mv^2)
let poly_ratio  = $polydensity^2/(4*kt*$rpoly)
let gain_pre    = $pregain
let cint_ff     = 1e15*$cint

if poly_ratio < 0.5
  echo "error: poly resistor noise is $&poly_ratio of 4kTR"
  quit 1
end

echo "ca_mv = $&ca_mv"
echo "ca_term_mv = $&ca_term_mv"
echo "wire_mv = $&wire_mv"
echo "lead_mv = $&lead_mv"
echo "ktc_mv = $&ktc_mv"
echo "cmp_mv = $&cmp_mv"
echo "preamp_gain = $&gain_pre"
echo "cint_ff = $&cint_ff"
echo "poly_noise_ratio = $&poly_ratio"
echo "vn_mv = $&vn_mv"
.endc
.end
