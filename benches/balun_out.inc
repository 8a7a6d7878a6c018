
* DIFFERENTIAL DRIVE
* Two sources in antiphase at the core's output ports, the centre tap on the stage supply, 50 ohm on
* the secondary. The second copy carries damping_out across its ports, as the core has it.
vp outp 0 dc {vcc} ac 0.5
vn outn 0 dc {vcc} ac 0.5 180
vccpa vccpa 0 {vcc}
xbalun outp outn rfout 0 vccpa balun_out
rload rfout 0 50

vpd outpd 0 dc {vcc} ac 0.5
vnd outnd 0 dc {vcc} ac 0.5 180
xbaland outpd outnd rfoutd 0 vccpa balun_out
xdamp outpd outnd 0 damping_out
rloadd rfoutd 0 50

.control
ac lin 1 28e9 28e9

* BALUN ALONE
let idiff = (i(vn) - i(vp))/2
let z = (v(outp) - v(outn))/idiff
let pin = 0.5*real(v(outp)*conj(-i(vp)) + v(outn)*conj(-i(vn)))
let pout = 0.5*mag(v(rfout))^2/50
let r = real(z)
let x = imag(z)
let eff = pout/pin
echo "balun_r_ohm = $&r"
echo "balun_x_ohm = $&x"
echo "balun_eff = $&eff"

* WITH DAMPING_OUT
let idiff = (i(vnd) - i(vpd))/2
let z = (v(outpd) - v(outnd))/idiff
let pin = 0.5*real(v(outpd)*conj(-i(vpd)) + v(outnd)*conj(-i(vnd)))
let pout = 0.5*mag(v(rfoutd))^2/50
let r = real(z)
let x = imag(z)
let eff = pout/pin
echo "port_r_ohm = $&r"
echo "port_x_ohm = $&x"
echo "port_eff = $&eff"
quit
.endc
.end
