* settling run at 1000mhz, sources of a loop bench settling deck for the settling start script
vrefsrc refsrc 0 pulse(0 {vdd} 1.7500e-09 2e-11 2e-11 3.8000e-10 1.0000e-09)
rref refsrc ref 50
vpden pdensrc 0 pwl(0.0000e+00 0.0 9.1250e-09 0.0 9.1450e-09 0.665)
rpden pdensrc pd_en 50
.ic v(vctrl)=0.35233 v(xtop.vbn)=0.41547 v(xtop.vbp)=0.27730
.options method=trap
.save v(ref) v(vctrl)
.control
set noaskquit
.endc
.end
