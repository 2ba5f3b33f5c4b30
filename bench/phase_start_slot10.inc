* phase generator starts in slot 10 of a frame, with clkp high until 200 ps
.ic v(xdut.xphase.q1)={vdd} v(xdut.xphase.q2)={vdd} v(xdut.xphase.m1)=0 v(xdut.xphase.s1)=0
.ic v(xdut.xphase.m2)=0 v(xdut.xphase.s2)=0
.ic v(xdut.xphase.readm)={vdd} v(xdut.xphase.resetq)=0
