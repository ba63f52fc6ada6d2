LINEXA noise: input-referred noise at code 15
* ==============================================================================
* noise.spice -- input-referred noise, 1 Hz to 1 kHz
* ==============================================================================
* ngspice has no periodic noise and the comparator and logic sit idle here,
* so this is the estimate from .noise at the operating point.
.include blocks.spice
.include fixture.spice
.include levels.spice

.param gain_code=15
.options sparse

* ------------------------------------------------------------------------------
* Supply and electrodes
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
vcm  cm 0 0.9
vsig sp cm dc 0 ac 1
vsn  sn cm 0

* ------------------------------------------------------------------------------
* Noise of the OTA inputs' DC paths
* ------------------------------------------------------------------------------
* The kit's models leave a MOS at zero VDS in weak inversion, and every
* junction, silent in .noise, so the pseudo-resistors' 4kT G is added here.
* Each resistor is shorted by its own 0 V source, so it carries no DC current,
* and its noise current is copied onto the OTA input. Its value is set below
* from the conductance that the pseudo-resistor, the settle switch and their
* drain junctions present at the operating point.
vnzp nzp 0 0
rnzp nzp 0 1e12
fnzp 0 xdut.xccia.gp vnzp 1
vnzn nzn 0 0
rnzn nzn 0 1e12
fnzn 0 xdut.xccia.gn vnzn 1

.control
set noaskquit
op
let ota_dc_mv = 1000*abs((v(xdut.xccia.gp) + v(xdut.xccia.gn))/2 - (v(xdut.ap) + v(xdut.an))/2)
echo "ota_dc_mv = $&ota_dc_mv"
let r_p = 1/(@m.xdut.xccia.xnet.xprp.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xprp.msky130_fd_pr__pfet_01v8[gbd] + @m.xdut.xccia.xnet.xswp.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xswp.msky130_fd_pr__pfet_01v8[gbd])
let r_n = 1/(@m.xdut.xccia.xnet.xprn.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xprn.msky130_fd_pr__pfet_01v8[gbd] + @m.xdut.xccia.xnet.xswn.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xccia.xnet.xswn.msky130_fd_pr__pfet_01v8[gbd])
echo "r_noise_p_ohm = $&r_p"
echo "r_noise_n_ohm = $&r_n"
alter rnzp = $&r_p
alter rnzn = $&r_n
noise v(outp, outn) vsig dec 20 1 1k 1
setplot noise1
wrdata noise_in.txt inoise_spectrum
setplot noise2
print all > noise_parts.txt
.endc

.end
