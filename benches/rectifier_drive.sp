rectifier drive: efficiency into a held 1.0 V at 900 MHz

.param pav_uw=20.8
.param rs_kohm=63
.param ctune_ff=8.2
.param fin=900e6
.param vsrc={sqrt(8*rs_kohm*1e3*pav_uw*1e-6)}
.param ltune={1/((2*3.14159265358979*fin)**2*ctune_ff*1e-15)}
.csparam pav_c={pav_uw}

* SOURCE
* Floating Thevenin source split over both legs. The ideal shunt inductor tunes out the
* rectifier's own capacitance, so the source sees only the rectifier's input resistance.
vsp sp mid sin(0 {vsrc/2} {fin})
vsn mid sn sin(0 {vsrc/2} {fin})
rsp sp rfp {rs_kohm*500}
rsn sn rfn {rs_kohm*500}
rmid mid 0 1g
ltune rfp rfn {ltune}

* WIRE LOAD
xwp inp 0 cparasitic c=1f
xwn inn 0 cparasitic c=1f
vip rfp inp 0
vin rfn inn 0

* RECTIFIER
xdut inp inn vout 0 lobrect_rectifier
vhold vout 0 1.0

.ic v(inp)=0.5 v(inn)=0.5 v(xdut.gp1)=0.77 v(xdut.gp2)=0.77 v(xdut.gn1)=0.2 v(xdut.gn2)=0.2
.save v(inp) v(inn) v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) i(vhold) i(vip)

.control
* 900 cycles, three windows of 150 cycles at the end
let period = 1/900e6
let tw = 150*period
let tend = 900*period
tran 20p $&tend uic
rusage time

* CURRENT AND EFFICIENCY PER WINDOW
let t1 = tend-3*tw
let t2 = tend-2*tw
let t3 = tend-tw
meas tran i_w1 avg i(vhold) from=$&t1 to=$&t2
meas tran i_w2 avg i(vhold) from=$&t2 to=$&t3
meas tran i_w3 avg i(vhold) from=$&t3 to=$&tend
let pav = pav_c*1e-6
let iout_ua = i_w3*1e6
let eff_pct_w1 = 1.0*i_w1/pav*100
let eff_pct_w2 = 1.0*i_w2/pav*100
let eff_pct_w3 = 1.0*i_w3/pav*100
let eff_pct = eff_pct_w3

* GATE DRIVE
* Taken from the lower terminal of each NMOS and the higher terminal of each PMOS.
let low1 = (v(inp)-abs(v(inp)))/2
let low2 = (v(inn)-abs(v(inn)))/2
let high1 = (v(inp)+1.0+abs(v(inp)-1.0))/2
let high2 = (v(inn)+1.0+abs(v(inn)-1.0))/2
let drvp1 = high1-v(xdut.gp1)
let drvp2 = high2-v(xdut.gp2)
let drvn1 = v(xdut.gn1)-low1
let drvn2 = v(xdut.gn2)-low2
meas tran drive_p1 max drvp1 from=$&t1 to=$&tend
meas tran drive_p2 max drvp2 from=$&t1 to=$&tend
meas tran drive_n1 max drvn1 from=$&t1 to=$&tend
meas tran drive_n2 max drvn2 from=$&t1 to=$&tend
let drive_p_v = (drive_p1+drive_p2)/2
let drive_n_v = (drive_n1+drive_n2)/2

* LV DEVICE STRESS
* Element-wise maximum of two waveforms is (a+b+|a-b|)/2.
let vgs1 = abs(v(xdut.gn1))
let vgs2 = abs(v(xdut.gn2))
let vgs = (vgs1+vgs2+abs(vgs1-vgs2))/2
let vgs1 = abs(v(xdut.gp1)-1.0)
let vgs = (vgs+vgs1+abs(vgs-vgs1))/2
let vgs1 = abs(v(xdut.gp2)-1.0)
let vgs = (vgs+vgs1+abs(vgs-vgs1))/2
let vgs1 = abs(v(inp)-1.0)
let vgs = (vgs+vgs1+abs(vgs-vgs1))/2
let vgs1 = abs(v(inn)-1.0)
let vgs = (vgs+vgs1+abs(vgs-vgs1))/2
let vgs1 = abs(v(inp))
let vgs = (vgs+vgs1+abs(vgs-vgs1))/2
let vgs1 = abs(v(inn))
let vgs = (vgs+vgs1+abs(vgs-vgs1))/2
let vgd1 = abs(v(xdut.gn1)-v(inp))
let vgd2 = abs(v(xdut.gn2)-v(inn))
let vgd = (vgd1+vgd2+abs(vgd1-vgd2))/2
let vgd1 = abs(v(xdut.gp1)-v(inp))
let vgd = (vgd+vgd1+abs(vgd-vgd1))/2
let vgd1 = abs(v(xdut.gp2)-v(inn))
let vgd = (vgd+vgd1+abs(vgd-vgd1))/2
let vds1 = abs(v(inp))
let vds2 = abs(v(inn))
let vds = (vds1+vds2+abs(vds1-vds2))/2
let vds1 = abs(v(inp)-1.0)
let vds = (vds+vds1+abs(vds-vds1))/2
let vds1 = abs(v(inn)-1.0)
let vds = (vds+vds1+abs(vds-vds1))/2
meas tran vgs_max_v max vgs from=$&t1 to=$&tend
meas tran vgd_max_v max vgd from=$&t1 to=$&tend
meas tran vds_max_v max vds from=$&t1 to=$&tend

echo "iout_ua = $&iout_ua"
echo "eff_pct = $&eff_pct"
echo "eff_pct_w1 = $&eff_pct_w1"
echo "eff_pct_w2 = $&eff_pct_w2"
echo "eff_pct_w3 = $&eff_pct_w3"
echo "drive_p_v = $&drive_p_v"
echo "drive_n_v = $&drive_n_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"

* INPUT ADMITTANCE, LAST WINDOW
linearize v(inp) v(inn) i(vip)
let period = 1/900e6
let t3 = 750*period
let omega = 2*pi*900e6
let first = floor(t3/20p)
let last = length(time)-1
let tt = time[first,last]
let vd = v(inp)[first,last]-v(inn)[first,last]
let id = i(vip)[first,last]
let vre = mean(vd*cos(omega*tt))
let vim = mean(vd*sin(omega*tt))
let ire = mean(id*cos(omega*tt))
let iim = mean(id*sin(omega*tt))
let vmag2 = vre*vre+vim*vim
let rp_kohm = vmag2/(ire*vre+iim*vim)/1000
let cp_ff = (ire*vim-iim*vre)/vmag2/omega*1e15

echo "rp_kohm = $&rp_kohm"
echo "cp_ff = $&cp_ff"
.endc

.end
