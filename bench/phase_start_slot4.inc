* phase generator starts in slot 4 of a frame, with clkp high until 200 ps
.ic v(xdut.xphase.q1)=0 v(xdut.xphase.q2)=0 v(xdut.xphase.m1)=0 v(xdut.xphase.s1)={vdd}
.ic v(xdut.xphase.m2)={vdd} v(xdut.xphase.s2)={vdd}
.ic v(xdut.xphase.readm)=0 v(xdut.xphase.resetq)=0
