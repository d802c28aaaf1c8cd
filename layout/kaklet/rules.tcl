namespace eval kaklet::rules {
    # Values are in microns as the generators draw them. Some sit above the kit
    # minimum, and contact and via sizes are Magic's, which include the metal
    # enclosure that the kit gives separately.

    # WELL AND DIFFUSION
    variable nwell_width 0.84          ;# nwell.1
    variable nwell_space 1.27          ;# nwell.2a
    variable nwell_pdiff 0.18          ;# diff/tap.8
    variable nwell_ntap 0.18           ;# diff/tap.10
    variable nwell_ndiff 0.34          ;# diff/tap.9
    variable nwell_ptap 0.13           ;# diff/tap.11
    variable diff_space 0.27           ;# diff/tap.3
    variable fet_width 0.42            ;# diff/tap.2

    # POLY
    variable nfet_length 0.15          ;# poly.1a
    variable pfet_length 0.35          ;# poly.1b
    variable nvt_length 0.5            ;# hvpoly.13
    variable poly_space 0.21           ;# poly.2
    variable poly_endcap 0.13          ;# poly.8
    variable poly_diff 0.075           ;# poly.4
    variable diff_extension 0.25       ;# poly.7

    # LICON
    variable licon 0.17                ;# licon.1
    variable licon_diff 0.06           ;# licon.5c
    variable licon_tap 0.12            ;# licon.7
    variable licon_poly 0.05           ;# licon.8
    variable licon_poly_end 0.08       ;# licon.8a
    variable licon_gate 0.055          ;# licon.11
    variable pc_ndiff 0.19             ;# licon.14
    variable pc_pdiff 0.235            ;# licon.9 + psdm.5a
    # Gate contacts of the device primitives sit a little further out than
    # the rule, and the built cells are placed on these gaps.
    variable pc_ndiff_drawn 0.2        ;# licon.14, drawn 0.01 above
    variable pc_pdiff_drawn 0.24       ;# licon.9 + psdm.5a, drawn 0.005 above
    variable contacted_diff 0.29       ;# licon.1 + 2 x licon.5c
    variable contacted_tap 0.41        ;# licon.1 + 2 x licon.7

    # LI
    variable li_width 0.17             ;# li.1
    variable li_space 0.17             ;# li.3
    variable li_licon 0.08             ;# li.5

    # METAL 1 AND 2
    variable mcon 0.17                 ;# mcon.1
    variable m1_width 0.14             ;# met1.1
    variable m1_space 0.14             ;# met1.2
    variable m1_mcon 0.06              ;# met1.5
    variable m1_mcon_side 0.03         ;# met1.4
    variable via1 0.26                 ;# via.1a + 2 x via.4a
    variable m1_via1 0.03              ;# via.5a - via.4a
    variable m2_via1 0.03              ;# met2.5 - met2.4
    variable m2_width 0.14             ;# met2.1
    variable m2_space 0.14             ;# met2.2

    # METAL 3 AND 4
    variable via2 0.28                 ;# via2.1a + 2 x via2.4
    variable m3_width 0.3              ;# met3.1
    variable m3_space 0.3              ;# met3.2
    variable via3 0.32                 ;# via3.1 + 2 x via3.4
    variable m4_width 0.3              ;# met4.1
    variable m4_space 0.3              ;# met4.2

    # MIM CAPACITOR
    variable capm_metal_space 1.34     ;# capm.11
    variable m3_capm 0.14              ;# capm.3
    variable capm_mimcc 0.08           ;# capm.4 - via3.4
    variable m4_mimcc 0.005            ;# met4.3 - via3.4
    # The readout cell's timing capacitor is drawn with these wider margins.
    variable m3_capm_drawn 0.2         ;# capm.3, drawn 0.06 above
    variable capm_mimcc_drawn 0.2      ;# capm.4 - via3.4, drawn 0.12 above
}

# rule NAME: value of a named design rule
proc kaklet::rule {name} {
    if {![regexp {^\w+$} $name] || ![info exists rules::$name]} {
        error "unknown design rule $name"
    }
    return [set rules::$name]
}
