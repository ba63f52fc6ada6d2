LINEXA span: untrimmed gain at every gain code
* ==============================================================================
* span.spice -- untrimmed gain law, codes 0 to 15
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
* Gain at each code
* ------------------------------------------------------------------------------
* The DAC stays at its reset code, so these are the untrimmed gains. Code 8
* is printed against 56 dB, where the trim window lies, and code 15 with its
* output offset, which the servo must hold down. The .ac solves its own
* operating point, so a separate op runs only where its levels are printed.
.control
set noaskquit
let code = 0
while code < 16
  alterparam gain_code = $&code
  reset
  if code = 8
    op
    let ota_dc_mv = 1000*abs((v(xdut.xccia.gp) + v(xdut.xccia.gn))/2 - (v(xdut.ap) + v(xdut.an))/2)
    echo "ota_dc_mv = $&ota_dc_mv"
  end
  if code = 15
    op
    let offset_mv = 1000*(v(outp) - v(outn))
    echo "offset_c15_mv = $&offset_mv"
  end
  ac lin 1 100 100
  let gain = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  if code < 10
    echo "gain_c0$&code = $&gain"
  else
    echo "gain_c$&code = $&gain"
  end
  destroy all
  let code = code + 1
end
.endc

.end
