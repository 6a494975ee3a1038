# Numbers in um unless named otherwise. Layout and LEF code reads them from
# here, so a value changes in one place only.

namespace eval kilmaj::template {

    # ROW AND SITE
    variable row_height 3.33
    variable site_name kilmaj
    variable site_width 0.48
    variable site_class CORE
    variable site_symmetry Y

    # TRACKS
    variable met1_pitch 0.37
    variable met1_offset 0.185
    variable li1_pitch 0.48
    variable li1_offset 0.24
    variable met2_pitch 0.48
    variable met2_offset 0.24
    variable met3_pitch 0.74
    variable met4_pitch 0.96
    variable met5_pitch 3.33

    # RAILS
    # VGND runs along y = 0 and VPWR along y = row_height, on met1 and li1
    variable rail_width 0.48
    variable rail_layers {metal1 locali}

    # WELLS AND IMPLANTS
    variable nwell_bottom 1.57
    variable nwell_overhang 0.19 ;# beyond the top edge
    variable implant_edge 1.57
    # Logic cells carry their implants this far past both rails and the tap
    # holds its own back by as much, so that wherever a tap in one row meets
    # a logic cell in the next, like implants overlap by 0.38 um instead of
    # touching at a corner.
    variable implant_overhang 0.19
    # The tap's own implants stop one nsdm/psdm spacing short of the edge,
    # so that no corner of like implant meets another where a tap abuts.
    variable tap_implant_gap 0.38

    # SIDE KEEP-OUT
    # Half of each layer's spacing rule, so that any two cells abut cleanly
    variable keepout {diff 0.135 tap 0.135 poly 0.105 li1 0.085 met1 0.07}

    # DEVICES
    variable gate_length 0.15
    variable min_width 0.42
    variable devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    variable shifter_devices {sky130_fd_pr__nfet_01v8_lvt}
    # Cells that may hold the shifter devices, in their input stage
    variable shifter_cells {lsup_1}

    # LOW SUPPLY
    variable vddl_layer metal2
    variable vddl_track 1.665

    # TAPS
    variable tap_cell tap_1
    variable tap_pitch 26.4
    variable tap_reach 13.2

    # MAGIC
    # magscale 1 2 on sky130A gives 0.005 um internal units
    variable mag_unit 0.005
}
