* Start values for the operating point of the bias instance Xbias, near its typical
* solution. A cold op of the beta multiplier needs about 500 Newton iterations of gmin
* stepping, and these cut it to a few tens; the solution does not depend on them.
.nodeset v(vbn)=0.68 v(vcm)=0.30 v(xbias.ncas)=0.82 v(xbias.ncas_drain)=0.75 v(xbias.follow)=0.56
.nodeset v(xbias.degen)=0.13 v(xbias.degen_drain)=0.23 v(xbias.buffer_ref)=0.90 v(xbias.pgate)={vdd-0.87}
