* CMFB start for the preloaded testbenches
* The CMFB node of each OTA has no DC path, so an operating point leaves it wherever gmin puts it and the
* outputs can start at a rail, which spoils the preload. Each run starts it at the bias line vbn, its
* settled level with the output common mode at vcm. The control block sets cmfb_start from an .op first.

.param cmfb_start=0.6
.ic v(xdut.xbq1.xcore.xota1.cmc)={cmfb_start} v(xdut.xbq1.xcore.xota2.cmc)={cmfb_start}
+ v(xdut.xbq2.xcore.xota1.cmc)={cmfb_start} v(xdut.xbq2.xcore.xota2.cmc)={cmfb_start}
