rectifier large-signal input impedance at -17 dBm on 100 kOhm

.param pav_uw=13.1
.param rs_kohm=84
.param ctune_ff=8.0
.param vout0_v=0.923
.param fin=900e6
.param vsrc={sqrt(8*rs_kohm*1e3*pav_uw*1e-6)}
.param ltune={1/((2*3.14159265358979*fin)**2*ctune_ff*1e-15)}

* SOURCE
* Floating Thevenin source split over both legs, with an ideal shunt inductor that tunes
* out the rectifier's own capacitance. The impedance is taken at the rectifier side of vip.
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

* RECTIFIER AND LOAD
xdut inp inn vout 0 lobrect_rectifier
rload vout 0 100k
cload vout 0 10p

.ic v(vout)={vout0_v} v(inp)={vout0_v/2} v(inn)={vout0_v/2}
+ v(xdut.gp1)={vout0_v-0.23} v(xdut.gp2)={vout0_v-0.23} v(xdut.gn1)=0.2 v(xdut.gn2)=0.2
.save v(inp) v(inn) v(vout) i(vip)

.control
* 1350 cycles, three windows of 150 cycles at the end
let period = 1/900e6
let tend = 1350*period
tran 20p $&tend uic

linearize v(inp) v(inn) v(vout) i(vip)
let period = 1/900e6
let omega = 2*pi*900e6
let nwin = floor(150*period/20p)
let last = length(time)-1
let rp = vector(3)
let cp = vector(3)
let vo = vector(3)
let k = 0
while k < 3
  let first = last-(3-k)*nwin
  let final = first+nwin-1
  let tt = time[first,final]
  let vd = v(inp)[first,final]-v(inn)[first,final]
  let id = i(vip)[first,final]
  let vre = mean(vd*cos(omega*tt))
  let vim = mean(vd*sin(omega*tt))
  let ire = mean(id*cos(omega*tt))
  let iim = mean(id*sin(omega*tt))
  let vmag2 = vre*vre+vim*vim
  let rp[k] = vmag2/(ire*vre+iim*vim)/1000
  let cp[k] = (ire*vim-iim*vre)/vmag2/omega*1e15
  let vo[k] = mean(v(vout)[first,final])
  let k = k+1
end
let rp_kohm = rp[2]
let cp_ff = cp[2]
let vout_v = vo[2]
let rp_kohm_w1 = rp[0]
let rp_kohm_w2 = rp[1]
let cp_ff_w1 = cp[0]
let cp_ff_w2 = cp[1]
let vout_v_w1 = vo[0]
let vout_v_w2 = vo[1]
echo "rp_kohm = $&rp_kohm"
echo "cp_ff = $&cp_ff"
echo "vout_v = $&vout_v"
echo "rp_kohm_w1 = $&rp_kohm_w1"
echo "rp_kohm_w2 = $&rp_kohm_w2"
echo "cp_ff_w1 = $&cp_ff_w1"
echo "cp_ff_w2 = $&cp_ff_w2"
echo "vout_v_w1 = $&vout_v_w1"
echo "vout_v_w2 = $&vout_v_w2"
.endc

.end
