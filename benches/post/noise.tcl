# Noise bench figures

source [file join [file dirname [file normalize [info script]]] readout.tcl]

measure::post noise {
    set figures [readout::figures $env(SIGNOFF_DIR)]
    set figures [dict merge $figures [readout::cds_noise $env(SIGNOFF_DIR) $figures]]
    dict with figures {}
    list read_noise_e $read_noise_e \
        out1_chain_uv [expr {1e6 * $out1_chain}] \
        gain_sf1 $gain_sf1 \
        cpd_ff [expr {1e15 * $c_pd}] \
        cpd_small_signal_ff [expr {1e15 * $c_pd_small_signal}] \
        out2_chain_uv [expr {1e6 * $out2_chain}] \
        gain_sf2 $gain_sf2 \
        sigma_sf2_uv [expr {1e6 * $sigma_sf2}] \
        hold_ff [expr {1e15 * $c_hold}] \
        ktc_uv [expr {1e6 * $ktc}] \
        sigma_v2_uv [expr {1e6 * $sigma_v2}] \
        read_noise_cds_e $read_noise_cds_e \
        read_noise_flicker_share_pct $read_noise_flicker_share_pct
}
