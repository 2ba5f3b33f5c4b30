charge sampler input match: differential s11 at rfp and rfn against 100 ohm, clocks held, code 32
.param code=32

.include fixture.inc
.include code.inc
.include supply.inc

* clkp is held high and clkn low, which leaves five latches opaque. their storage nodes are pulled to
* the start state of the transient benches (slot 14, dump and reset on), because gmin stepping otherwise
* settles them at mid-rail with every switch open. the pulls carry no current once the latches agree
rxl1 xdut.xphase.xl1.x vdd 2k
rxbl1 xdut.xphase.xl1.xb 0 2k
rxm1 xdut.xphase.xm1.x vdd 2k
rxbm1 xdut.xphase.xm1.xb 0 2k
rxm2 xdut.xphase.xm2.x 0 2k
rxbm2 xdut.xphase.xm2.xb vdd 2k
rxrdm xdut.xphase.xrdm.x 0 2k
rxbrdm xdut.xphase.xrdm.xb vdd 2k
rxrss xdut.xphase.xrss.x vdd 2k
rxbrss xdut.xphase.xrss.xb 0 2k

* 1 v differential emf behind the 50 ohm of each side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180

.control
set num_threads=1

* no figure unless dump holds the outputs with every window off
op
let held = v(xdut.dump) - v(xdut.phi_ip) - v(xdut.phi_qn) - v(xdut.phi_in) - v(xdut.phi_qp)
if held < 1.5
  echo dividers not in their start state
else
  save v(rfp) v(rfn) i(vsp) i(vsn)
  ac lin 61 0.5e9 1.1e9

  * differential mode at the pins, inside the coupling capacitors
  let vd = v(rfp) - v(rfn)
  let id = (i(vsn) - i(vsp)) / 2
  let zd = vd / id
  let s11 = db((zd - 100) / (zd + 100))
  let zre = real(zd)
  let zim = imag(zd)

  meas ac s11_max_db max s11
  meas ac s11_500mhz_db find s11 at=0.5e9
  meas ac s11_1000mhz_db find s11 at=1.0e9
  meas ac s11_1100mhz_db find s11 at=1.1e9
  meas ac zin_re_ohm find zre at=1.0e9
  meas ac zin_im_ohm find zim at=1.0e9
end
.endc
.end
