* ==============================================================================
* pwl_nmos.cir : kit NMOS in xdut driven to a known gate-drain peak
* ==============================================================================
* Test input of tests/test_voltage.py, not generated. The gate node GP
* follows G through 1 kohm and settles at -0.4 V while the drain sits at
* 1.2 V, so the largest pair is v_gd of xdut.xm1, 1.6 V from 4 ns to 6 ns.
* Against the grounded body, v_gb reaches 1.0 V from 1 ns to 3 ns, v_db
* 1.2 V and v_sb 0.1 V.
* The MIM sits one level further down, in xdut.xb.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ

.subckt cell D G S
XM1 D GP S 0 sg13_lv_nmos w=1u l=0.13u ng=1
RG  G GP 1k
XB  GP S bias
.ends cell

.subckt bias TOP BOTTOM
XC1 TOP MID cap_cmim w=7u l=7u
RM  MID BOTTOM 100
.ends bias

VD d 0 pwl(0 0.3 3n 0.3 4n 1.2 6n 1.2 7n 0.3)
VG g 0 pwl(0 0 1n 1.0 3n 1.0 4n -0.4 6n -0.4 7n 0)
VS s 0 0.1
XDUT d g s cell

.control
set num_threads=1
tran 10p 8n
set filetype=ascii
write out.raw
.endc
.end
