MEKAR rx_input: differential return loss at the pads
.include spice/rx_term.sp
.include spice/bias.sp
.include spice/ffe_buf.sp

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vcal cal 0 0

* termination, bias and the buffer behind the pads
xterm pad_p pad_n vcm vdd vss rx_term
xbias vcm nbias pbias vdd vss bias
xbuf pad_p pad_n buf_p buf_n cal vcm nbias vdd vss ffe_buf

* first delay cell and tap -1 inputs on the buffer, estimated
cwbp buf_p vss 60f
cwbn buf_n vss 60f

* 100 ohm differential port, AC-coupled as on the board
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
ccp ap bp 1u
ccn an bn 1u
vip bp pad_p 0
vin bn pad_n 0

* DC probe of the termination, zero in AC
iterm pad_n pad_p dc 0

.option klu
.control
dc iterm 0 1m 1m
let vdiff = v(pad_p) - v(pad_n)
let term = (vdiff[1] - vdiff[0]) / 1m
echo "term_ohm = $&term"

ac dec 100 10meg 1.2g
let zdiff = (v(pad_p) - v(pad_n)) / ((i(vip) - i(vin)) / 2)
let sdd11 = (zdiff - 100) / (zdiff + 100)
let rl = -db(sdd11)
meas ac rl_worst min rl from=10meg to=1g
meas ac rl_1g find rl at=1g

* the window's last point can land a hair past 1 GHz, so the 1 GHz value joins the worst
let worst = rl_worst
if rl_1g < rl_worst
  let worst = rl_1g
end
echo "return_loss_db = $&worst"
echo "return_loss_1g_db = $&rl_1g"
.endc
.end
