* starting guesses only: the MIGD gates sit only on GOhm pseudo-resistors, and without a hint the
* op can fail at the corners
.nodeset v(xdut.xfilter.xddta1.dda_g1)={vdd/2} v(xdut.xfilter.xddta1.dda_g2)={vdd/2} v(xdut.xfilter.xddta1.dda_g7)=0.3
.nodeset v(xdut.xfilter.xddta2.dda_g1)={vdd/2} v(xdut.xfilter.xddta2.dda_g2)={vdd/2} v(xdut.xfilter.xddta2.dda_g7)=0.3
.nodeset v(xdut.xfilter.xddta3.dda_g1)={vdd/2} v(xdut.xfilter.xddta3.dda_g2)={vdd/2} v(xdut.xfilter.xddta3.dda_g7)=0.3
.nodeset v(xdut.xfilter.xddta4.dda_g1)={vdd/2} v(xdut.xfilter.xddta4.dda_g2)={vdd/2} v(xdut.xfilter.xddta4.dda_g7)=0.3
.nodeset v(hp)={vdd/2} v(bp)={vdd/2} v(lp)={vdd/2} v(xdut.xfilter.w3)={vdd/2}
.nodeset v(xdut.xfilter.bp1)={vdd/2} v(xdut.xfilter.lp1)={vdd/2} v(xdut.xfilter.vr)={vdd/2}
