* BIT SOURCES FROM A CODE
* Sets vd4..vd0 to the code in const.bits_code, each bit at const.bits_high or 0.
let bits_tmp = floor(const.bits_code/16)*const.bits_high
alter vd4 dc = $&bits_tmp
let bits_tmp = (floor(const.bits_code/8) - 2*floor(const.bits_code/16))*const.bits_high
alter vd3 dc = $&bits_tmp
let bits_tmp = (floor(const.bits_code/4) - 2*floor(const.bits_code/8))*const.bits_high
alter vd2 dc = $&bits_tmp
let bits_tmp = (floor(const.bits_code/2) - 2*floor(const.bits_code/4))*const.bits_high
alter vd1 dc = $&bits_tmp
let bits_tmp = (const.bits_code - 2*floor(const.bits_code/2))*const.bits_high
alter vd0 dc = $&bits_tmp
