* alyribbonamp CB device: DC base current against its collector-base voltage
* One of the stage's 20 CB devices at its share of the bias, 0.7 mA (14 mA / 20). Its emitter
* current is forced, as the CE device below it forces it, and its base is held at a fixed voltage,
* as vcb's decoupling holds it, so the base current falls by the avalanche current that the
* collector junction generates and changes sign where that passes Ic / beta.
ie e 0 dc 0.7m
vb b 0 dc 1.5
vc c 0 dc 2.0
xq c b e 0 npn13G2 Nx=1

.control
dc vc 1.5 6.5 0.05
let ib = -i(vb)
let ib_ua = 1e6*ib
let vcb = v(c) - v(b)
meas dc ib_zero_vcb_v find vcb when ib=0
meas dc ib_dc_low_ua find ib_ua when vcb=0.5
meas dc ib_at_1v5_ua find ib_ua when vcb=1.5
meas dc ib_at_2v_ua find ib_ua when vcb=2.0
meas dc ib_at_2v5_ua find ib_ua when vcb=2.5
meas dc ib_at_3v_ua find ib_ua when vcb=3.0
echo "ib_zero_vcb_v = $&ib_zero_vcb_v"
echo "ib_dc_low_ua = $&ib_dc_low_ua"
echo "ib_at_1v5_ua = $&ib_at_1v5_ua"
echo "ib_at_2v_ua = $&ib_at_2v_ua"
echo "ib_at_2v5_ua = $&ib_at_2v5_ua"
echo "ib_at_3v_ua = $&ib_at_3v_ua"
quit
.endc
