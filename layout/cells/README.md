# Pixel cells

The comparator, pixel, column bias and 2x2 tile layouts will be assembled here from the primitives. None is built yet, and each stands on `signoff/pending`.

When you design the pixel, keep these rules from the second review of the plan. Each stands on `signoff/pending` until a bench shows it.

| Rule | Why | Pending key |
|---|---|---|
| A global control forces every transmission gate open from the end of integration until the next reset, before any SEL edge. A bench reads OUT2 for a pixel that trips just before the end of integration. | The comparator has no latch, so the SEL edge can lift PD back above VCOMP and let HOLD follow the ramp again. | `unbuilt:case:sel_untrip` |
| Each pixel has an OUT2 reference, read with HOLD floating at known ramp levels and subtracted from OUT2. Its noise counts in σ_V2, and a bench gates the corrected OUT2 transfer error near handover. | The SEL edge charge on a floating HOLD and the threshold spread of MS2 are larger than the handover signal of about 9.3 mV. | `unbuilt:case:out2_reference` |
