* SUPPLIES
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* CODE 16
vcode4 drive4 0 {vdd}
rcode4 drive4 d4 500
vcode3 drive3 0 0
rcode3 drive3 d3 500
vcode2 drive2 0 0
rcode2 drive2 d2 500
vcode1 drive1 0 0
rcode1 drive1 d1 500
vcode0 drive0 0 0
rcode0 drive0 d0 500

xdac vdd vcc 0 d0 d1 d2 d3 d4 vbce bias_dac

