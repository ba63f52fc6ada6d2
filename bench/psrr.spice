LINEXA psrr: input-referred supply rejection at 1 kHz
* ==============================================================================
* psrr.spice -- input-referred PSRR at codes 0, 8 and 15
* ==============================================================================
.include blocks.spice
.include fixture.spice
.include levels.spice

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 dc {vdd} ac {ac_supply}
vcm cm 0 0.9
vsp sp cm dc 0 ac {ac_signal/2}
vsn sn cm dc 0 ac {ac_signal/2} 180

.param ac_supply=0 ac_signal=1

* ------------------------------------------------------------------------------
* Rejection at each code
* ------------------------------------------------------------------------------
* Differential gain and supply gain come from two runs at the same operating
* point. Mismatch samples give the supply its differential path.
.control
set noaskquit
foreach code 0 8 15
  alterparam gain_code = $code
  alterparam ac_supply = 0
  alterparam ac_signal = 1
  reset
  if $code = 8
    op
    let ota_dc_mv = 1000*abs((v(xdut.xccia.gp) + v(xdut.xccia.gn))/2 - (v(xdut.ap) + v(xdut.an))/2)
    echo "ota_dc_mv = $&ota_dc_mv"
  end
  ac lin 1 1k 1k
  let signal_db = db(v(outp) - v(outn))
  set signal_db = "$&signal_db"
  alterparam ac_supply = 1
  alterparam ac_signal = 0
  reset
  ac lin 1 1k 1k
  let supply_db = db(v(outp) - v(outn))
  let psrr = $signal_db - supply_db
  if $code < 10
    echo "psrr_c0$code = $&psrr"
  else
    echo "psrr_c$code = $&psrr"
  end
  destroy all
end
.endc

.end
