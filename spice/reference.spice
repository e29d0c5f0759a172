* Scaled reference: ladders, buffers, their replica bias and decoupling
* vbp is kept as a port for the converter top; the buffers take every bias from refbuf_bias.
.subckt reference vdd vss vrefp vrefn vbn vbp vcm vfp vfn vfm
xfull vrefp vrefn vss tap4 tap10 vcm ladder_full
xbias vdd vss vbn tap10 replica replica pbias nbias ncasc pcasc refbuf_bias
xlow vdd vss pbias nbias ncasc pcasc tap4 bottom bottom refbuf_low
xhigh vdd vss pbias nbias ncasc pcasc tap10 top top refbuf_high
xfine top bottom vss vfp vfn vfm ladder_fine
xdecap vrefp vrefn vfp vfn vcm tap4 tap10 vss ref_decap
.ends
