* Start state of the preloaded testbenches

* The CMFB node of each OTA has no DC path, so an operating point leaves it wherever gmin puts it and the
* outputs can start at a rail, which spoils the preload. Each run starts it at the bias line vbn, its
* settled level with the output common mode at vcm. The control block sets cmfb_start from an .op first.
* The nodes are nets of the sections (cmc1, cmc2), which a drawn section labels, so the same lines reach
* an extracted netlist.
.param cmfb_start=0.6
.ic v(xdut.xbq1.cmc1)={cmfb_start} v(xdut.xbq1.cmc2)={cmfb_start}
+ v(xdut.xbq2.cmc1)={cmfb_start} v(xdut.xbq2.cmc2)={cmfb_start}

* The clock generator's latches can also settle with every phase low, which leaves the sampling
* capacitors floating at the start. clk is low at t = 0, so they start in p2.
.ic v(xdut.xphases.armed1)={vddd} v(xdut.xphases.armed2)={vddd}
+ v(xdut.xphases.hold1)=0 v(xdut.xphases.hold2)=0
+ v(xdut.xphases.start1)={vddd} v(xdut.xphases.start2)=0
+ v(xdut.xphases.early1)=0 v(xdut.xphases.early2)={vddd}
+ v(xdut.xphases.late1)=0 v(xdut.xphases.late2)={vddd}
+ v(xdut.xphases.done1)={vddd} v(xdut.xphases.done2)=0
+ v(xdut.xphases.off1)={vddd} v(xdut.xphases.off2)=0
+ v(xdut.p1)=0 v(xdut.p1a)=0 v(xdut.p1b)={vddd} v(xdut.p1ab)={vddd}
+ v(xdut.p2)={vddd} v(xdut.p2a)={vddd} v(xdut.p2b)=0 v(xdut.p2ab)=0
