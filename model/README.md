# Pixel model

The Tcl package of the image-sensor model of the reference thesis will live here. It is not built yet, and it stands on `signoff/pending`.

When you build the model and the params bench, keep these rules from the second review of the plan. Each stands on `signoff/pending` until a test shows it.

| Rule | Why | Pending key |
|---|---|---|
| q_ef is the charge collected from reset release to the actual comparator trip, with one VCOMP rule for every corner, and the linear swing must cover the trip point. | The linear swing can be larger than VRST minus VCOMP, which overstates imax and the dynamic range. | `unbuilt:case:trip_charge` |
| When q_ef / t_int minus i_d is zero or negative, `handover_snr_db` is a failing value, and the substitute SNR is printed under a name that no row uses. | The substitute photocurrent gives about 31 dB at 85 °C, where the pixel has no handover. | `unbuilt:case:hot_handover` |
