* ==============================================================================
* blocks.spice -- every block of the channel, for the decks
* ==============================================================================
.include ../ip/ota_fc.spice
.include ../ip/ccia.spice
.include ../ip/gain_stage.spice
.include ../ip/expo_gm.spice
.include ../ip/vd_string.spice
.include ../ip/ib_dac.spice
.include ../ip/cur_comp.spice
.include ../ip/bias.spice
.include ../ip/linexa.spice
