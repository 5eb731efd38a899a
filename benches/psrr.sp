gisanode supply rejection, vdd to out and to vref
.include ../cells/channel.spice
.include fixture.spice
.param ileak=0 ibias_scale=1

* supply, the only ac source, through the pad resistance
vsupply vdd_pad 0 dc {vdd} ac 1
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

.include channel_op.spice

.control
save v(out) v(xch.vref) v(vdd_pad)
ac dec 10 10 1meg
let out_gain = v(out) / v(vdd_pad)
let vref_gain = v(xch.vref) / v(vdd_pad)
meas ac out_10 find vdb(out_gain) at=10
meas ac out_100k find vdb(out_gain) at=100k
meas ac out_1meg find vdb(out_gain) at=1meg
meas ac vref_10 find vdb(vref_gain) at=10
meas ac vref_100k find vdb(vref_gain) at=100k
meas ac vref_1meg find vdb(vref_gain) at=1meg
let out_10hz_db = -out_10
let out_100khz_db = -out_100k
let out_1mhz_db = -out_1meg
let vref_10hz_db = -vref_10
let vref_100khz_db = -vref_100k
let vref_1mhz_db = -vref_1meg
let vref_mv_per_100mv = 100 * 10^(vref_10 / 20)
echo "out_10hz_db = $&out_10hz_db"
echo "out_100khz_db = $&out_100khz_db"
echo "out_1mhz_db = $&out_1mhz_db"
echo "vref_10hz_db = $&vref_10hz_db"
echo "vref_100khz_db = $&vref_100khz_db"
echo "vref_1mhz_db = $&vref_1mhz_db"
echo "vref_mv_per_100mv = $&vref_mv_per_100mv"
.endc
.end
