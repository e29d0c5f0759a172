* Both arrays held in the first fine trial at mid-scale from the IP's reference: coarse group
* 16 at vrefp on P and at vrefn on N, the other coarse groups the other way, fine group 16 at
* vfp on P and at vfn on N, the other fine groups the other way. The bench drives low_p (the
* 16 low coarse units of P) and high_n (the 16 high ones of N), which move the top-plate
* difference by 0.225 V for each volt of their difference.
xdac_p top_p vrefp low_p low_p low_p low_p low_p vfp vfn vfn vfn vfn vfn 0 cdac
xdac_n top_n vrefn high_n high_n high_n high_n high_n vfn vfp vfp vfp vfp vfp 0 cdac

* estimate of the top-plate wiring, 150 fF a side as in the converter top
ctop_p top_p 0 150f
ctop_n top_n 0 150f
