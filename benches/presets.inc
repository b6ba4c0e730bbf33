* Latches preset to the output-high state

.ic v(xdut.xl0.x)={vdd} v(xdut.xl1.x)={vdd} v(xdut.xl2.x)={vdd} v(xdut.xl3.x)={vdd}
.ic v(xdut.xl4.x)={vdd} v(xdut.xl5.x)={vdd} v(xdut.xl6.x)={vdd} v(xdut.xl7.x)={vdd}
.ic v(xdut.xl0.xb)=0 v(xdut.xl1.xb)=0 v(xdut.xl2.xb)=0 v(xdut.xl3.xb)=0
.ic v(xdut.xl4.xb)=0 v(xdut.xl5.xb)=0 v(xdut.xl6.xb)=0 v(xdut.xl7.xb)=0
