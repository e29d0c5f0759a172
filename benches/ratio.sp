Fine-to-full reference ratio at the operating point
.include spice/reference.spice
.param vdd=1.2 vrefp=1.0 vrefn=0.2

* supply and bench reference, 10 Ohm a line
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10

xbias vdd 0 vbn vbp bias
xref vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

.control
save vrefp vrefn vfp vfn vcm vbn vbp xref.top xref.bottom xref.tap4 xref.tap10 vsupply#branch vrefp_source#branch vrefn_source#branch
op

* a failed operating point falls back to a transient one, so check that both loops closed
let low_error = abs(v(xref.bottom) - v(xref.tap4))
let high_error = abs(v(xref.top) - v(xref.tap10))
if low_error > 5m | high_error > 5m | v(vbn) < 0.2
  echo Error: the reference did not reach its working point
end

let ratio = (v(vfp) - v(vfn)) / (v(vrefp) - v(vrefn))
let error = 100 * (32 * ratio - 1)
let span = 1000 * (v(xref.top) - v(xref.bottom))
let tap_span = 1000 * (v(xref.tap10) - v(xref.tap4))
let offset_low = 1000 * (v(xref.bottom) - v(xref.tap4))
let offset_high = 1000 * (v(xref.top) - v(xref.tap10))
let supply = -1e6 * i(vsupply)
let reference = -1e6 * i(vrefp_source)
echo "error_pct = $&error"
echo "span_mv = $&span"
echo "tap_span_mv = $&tap_span"
echo "offset_low_mv = $&offset_low"
echo "offset_high_mv = $&offset_high"
echo "vfp_v = $&v(vfp)"
echo "vfn_v = $&v(vfn)"
echo "vcm_v = $&v(vcm)"
echo "vrefp_v = $&v(vrefp)"
echo "vrefn_v = $&v(vrefn)"
echo "supply_ua = $&supply"
echo "reference_ua = $&reference"
.endc
.end
