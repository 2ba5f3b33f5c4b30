* phase generator starts in slot 14 of a frame, with clkp high until 200 ps
.ic v(xdut.xphase.q1)={vdd} v(xdut.xphase.q2)={vdd} v(xdut.xphase.m1)={vdd} v(xdut.xphase.s1)={vdd}
.ic v(xdut.xphase.m2)=0 v(xdut.xphase.s2)=0
.ic v(xdut.xphase.readm)=0 v(xdut.xphase.resetq)={vdd}
