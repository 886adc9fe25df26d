* cap_value: capacitance of cdec from top to bot, 1 V at 1 MHz on top

* top biased at VDD/2 and driven through VTOP, bot at ground
VDD vdd 0 {vdd}
EBIAS bias 0 vdd 0 0.5
VTOP top bias dc 0 ac 1
XDUT top 0 cdec

.control
ac lin 1 1meg 1meg
let c_ff = -1e15 * imag(i(vtop)) / (2 * pi * real(frequency))
echo "c_ff = $&c_ff"
.endc
.end
