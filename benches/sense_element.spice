* ------------------------------------------------------------------------------
* sense_element.spice  parallel-plate sense element for testbenches
* ------------------------------------------------------------------------------
* Node x carries the displacement in nm and node velocity the speed in mm/s,
* so that both stay well above the simulator's absolute tolerances.
* Positive x closes the stator_p gap.

* ------------------------------------------------------------------------------
* plates: two gaps around the rotor, wiring and pad parasitics
* ------------------------------------------------------------------------------
.subckt sense_plates rotor stator_p stator_n x force vss
.param c0=60f g0=1u cpar=300f rwire=2.7k

* wiring
Rrotor  rotor    rotor_i  {rwire}
Rsp     stator_p sp_i     {rwire}
Rsn     stator_n sn_i     {rwire}

* parasitics
Crotor  rotor_i  vss      {cpar}
Csp     sp_i     vss      {cpar}
Csn     sn_i     vss      {cpar}

* gap charges
* Each gap charge C(x) V is a voltage (1 V per pC) across a 1 pF capacitor,
* whose current, dQ/dt, is copied between the plates. A B-source ddt() keeps
* history that a rejected time step corrupts, which was seen to throw a
* stator to 2 V at a rotor step.
Eqp     qp       vss      vol = '1e12*{c0}*{g0}/({g0}-v(x)*1e-9) * (v(sp_i)-v(rotor_i))'
Vqp     qp       qp_c     0
Cqp     qp_c     vss      1p
Fgap_p  sp_i     rotor_i  Vqp  1
Eqn     qn       vss      vol = '1e12*{c0}*{g0}/({g0}+v(x)*1e-9) * (v(sn_i)-v(rotor_i))'
Vqn     qn       qn_c     0
Cqn     qn_c     vss      1p
Fgap_n  sn_i     rotor_i  Vqn  1

* electrostatic force in nN, toward stator_p positive
Bforce  force vss V = 1e9*0.5*{c0}*{g0} * ( (v(sp_i)-v(rotor_i))^2/({g0}-v(x)*1e-9)^2
+                                        - (v(sn_i)-v(rotor_i))^2/({g0}+v(x)*1e-9)^2 )
.ends

* ------------------------------------------------------------------------------
* free proof mass: m x'' + b x' + k x = external + electrostatic force
* ------------------------------------------------------------------------------
.subckt sense_element rotor stator_p stator_n external x vss
.param mass=0.08e-9 f0=16.2k quality=17.6
.param stiffness={mass*pow(6.283185307*f0,2)} damping={mass*6.283185307*f0/quality}

Xplates rotor stator_p stator_n x force vss sense_plates

* external force in nN from the bench, as a voltage on node external

* velocity in mm/s: C dv/dt = (F/m) 1e-6 with C = 1 nF
Cvel    velocity vss 1n
Bvel    vss velocity I = 1e-6/{mass} * ( (v(external)+v(force))*1e-9
+                        - {stiffness}*v(x)*1e-9 - {damping}*v(velocity)*1e-3 )

* displacement in nm: C dx/dt = v 1e-3 with C = 1 nF
Cx      x vss 1n
Bx      vss x I = 1e-3*v(velocity)
.ends
