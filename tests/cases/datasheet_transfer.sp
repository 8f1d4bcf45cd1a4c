* run at tt, 3.3 V, 27 C
.control
echo "i3_na = 30"
echo "vout_v = 1.5"
op
let iout_na = -1e9*i(Vout)
echo "i1_na = 5"
echo "i2_na = 5"
echo "iout_na = $&iout_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let iout_na = -1e9*i(Vout)
echo "i1_na = 100"
echo "i2_na = 5"
echo "iout_na = $&iout_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let iout_na = -1e9*i(Vout)
echo "i1_na = 5"
echo "i2_na = 100"
echo "iout_na = $&iout_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let iout_na = -1e9*i(Vout)
echo "i1_na = 100"
echo "i2_na = 100"
echo "iout_na = $&iout_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
.endc
.end
