* ----------------------------------------------------------------------------
* fanif.spice : fanif top level with estimated wire loads
* ----------------------------------------------------------------------------
.include ../build/netlist/fanif_ctrl.spice
.include ../build/netlist/fanif_levelshift.spice
.include ../build/netlist/fanif_selector.spice
.include ../build/netlist/fanif_injector.spice
.include ../build/netlist/fanif_amp.spice
.include ../build/netlist/fanif_bias.spice

.subckt fanif vdd vddl vss inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out

* ----------------------------------------------------------------------------
* Control on vddl and level shifters
* ----------------------------------------------------------------------------
xctrl  vddl vss sel_lb test_en sel en_lb en_hb  fanif_ctrl
xlssel vdd vddl vss sel lb lbb                  fanif_levelshift
xlslb  vdd vddl vss en_lb enl enl_b             fanif_levelshift
xlshb  vdd vddl vss en_hb enh enh_b             fanif_levelshift
xlsg   vdd vddl vss gain_hi gh gh_b            fanif_levelshift

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xsel  vdd vss inlb_p inlb_n inhb_p inhb_n outp outn vcg vbn vsrc lb lbb  fanif_selector
xinj  vdd vss test_in inlb_n inhb_n enl enh                          fanif_injector
xamp  vdd vss outp outn out vtail vfol gh                            fanif_amp
xbias vdd vss ibias vbn vcg vsrc vtail vfol                          fanif_bias

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Routes of 200 to 400 um at 0.1 fF/um, and 0.15 pF for each pin with its pad
* and ESD. These leave the netlist block by block as layouts are extracted.
* The selector's own wiring (outp, outn, vbn, vcg, vsrc, lb, lbb) is in its
* extraction, and only the pad and ESD estimates of its inputs stay.
cw_inlb_p  inlb_p  vss  0.2p
cw_inlb_n  inlb_n  vss  0.2p
cw_inhb_p  inhb_p  vss  0.2p
cw_inhb_n  inhb_n  vss  0.2p
cw_out     out     vss  0.2p
cw_vtail   vtail   vss  20f
cw_vfol    vfol    vss  20f
cw_enl     enl     vss  20f
cw_enh     enh     vss  20f
cw_test_in test_in vss  0.15p
cw_gain_hi gain_hi vss  0.15p
cw_gh      gh      vss  20f
.ends fanif
