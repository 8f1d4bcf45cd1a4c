* run at tt, 3.3 V, 27 C
.control
echo "ibias_na = 30"
echo "vout_v = 1.5"
op
let h_na = -1e9*i(Vout)
echo "x1_na = 5"
echo "x23_na = 5"
echo "h_na = $&h_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let h_na = -1e9*i(Vout)
echo "x1_na = 30"
echo "x23_na = 5"
echo "h_na = $&h_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let h_na = -1e9*i(Vout)
echo "x1_na = 100"
echo "x23_na = 5"
echo "h_na = $&h_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let h_na = -1e9*i(Vout)
echo "x1_na = 5"
echo "x23_na = 30"
echo "h_na = $&h_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let h_na = -1e9*i(Vout)
echo "x1_na = 30"
echo "x23_na = 30"
echo "h_na = $&h_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
op
let h_na = -1e9*i(Vout)
echo "x1_na = 100"
echo "x23_na = 30"
echo "h_na = $&h_na"
echo "vpin_min_v = $&lowest_pin"
echo "feed_error_pct = $&feed_worst"
.endc
.end
