vq_buffer loop gain, offset and supply current
* ============================================================================
* buffer.sp  loop gain, offset and current of vq_buffer
* ============================================================================

* supply and bias
vdd      vdd   0     dc {vdd}
vss      vss   0     dc 0
ibn      0     ibn   dc 10u
rbn      ibn   0     10meg

* input from node N
vsource  src   0     dc 1.5
rsource  src   inp   1k
csource  inp   0     2p

* device and load
xdut     inp   inn   out   ibn   vdd   vss   vq_buffer
cload    out   0     2p

* loop broken at INN, which is a gate
vinj     inn   out   dc 0 ac 1

.control
save v(inp) v(inn) v(out) i(vdd)
op
let idd_ua = -i(vdd) * 1e6
let offset_mv = (v(out) - v(inp)) * 1e3
echo idd_ua = $&idd_ua
echo offset_mv = $&offset_mv

ac dec 40 1k 1g
let lg = -v(out) / v(inn)
wrdata buffer_loop.txt lg
.endc

.end
