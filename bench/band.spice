LINEXA band: lower band edge and the OTA inputs' DC path
* ==============================================================================
* band.spice -- lower band edge and DC path of the OTA inputs
* ==============================================================================
.include blocks.spice
.include fixture.spice
.include levels.spice

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* DC path and band at codes 0, 8 and 15
* ------------------------------------------------------------------------------
* The DC path of each OTA input is the pseudo-resistor's channel and the
* junctions of its drain and the settle switch's, all to the output, read at
* the operating point. The larger side's resistance is printed.
* The servo's corner rises with the stage gain, so the edge is swept at three
* codes.
.control
set noaskquit
set numdgt=15
foreach code 0 8 15
  alterparam gain_code = $code
  reset
  if $code = 8
    op
    let ota_dc_mv = 1000*abs((v(xdut.xccia.gp) + v(xdut.xccia.gn))/2 - (v(xdut.ap) + v(xdut.an))/2)
    echo "ota_dc_mv = $&ota_dc_mv"
    let g_p = @m.xdut.xccia.xnet.xprp.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xprp.msky130_fd_pr__pfet_01v8[gbd] + @m.xdut.xccia.xnet.xswp.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xswp.msky130_fd_pr__pfet_01v8[gbd]
    let g_n = @m.xdut.xccia.xnet.xprn.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xprn.msky130_fd_pr__pfet_01v8[gbd] + @m.xdut.xccia.xnet.xswn.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xswn.msky130_fd_pr__pfet_01v8[gbd]
    let r_channel_ohm = 1/min(@m.xdut.xccia.xnet.xprp.msky130_fd_pr__pfet_01v8[gds], @m.xdut.xccia.xnet.xprn.msky130_fd_pr__pfet_01v8[gds])
    let r_dc_ohm = 1/min(g_p, g_n)
    echo "r_channel_ohm = $&r_channel_ohm"
    echo "r_dc_ohm = $&r_dc_ohm"
  end
  ac dec 20 0.01 300
  let gain = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  wrdata band_c$code gain
  destroy all
end
.endc

.end
