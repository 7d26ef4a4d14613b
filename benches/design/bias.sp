bias design bench: reference current, loop margin and start-up
*-------------------------------------------------------------------
* bias.sp  reference current, loop margin and start-up
*-------------------------------------------------------------------
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vref vref 0 dc 0.9 pwl(0 0 1u 0.9) ac 1
* output loads at 0.7 V
Vn1 n1 0 0.7
Vnl nl 0 0.7
Vl1 ibg1 n1 0
Vl2 ibg2 nl 0
Vl3 ibg3 nl 0
Vl4 ibg4 nl 0
Vl5 ibg5 nl 0
Vld ibd  nl 0
* v_cal tap loads
Ccp vcalp 0 1p
Ccn vcaln 0 1p
Xdut vdd 0 vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln bias
.options method=gear
.control
* --- operating point
op
let iref = i(v.xdut.vsns)*1e6
let i1 = i(vl1)*1e6
let i2 = i(vl2)*1e6
let i3 = i(vl3)*1e6
let i4 = i(vl4)*1e6
let i5 = i(vl5)*1e6
let id = i(vld)*1e6
let idd = -i(vdd)*1e6
let iint = idd - i1 - i2 - i3 - i4 - i5 - id
let vcp = (v(vcalp) - v(vref))*1000
let vcn = (v(vref) - v(vcaln))*1000
let vx = (v(xdut.x) - v(vref))*1000
let iref_vref = -i(vref)*1e6
echo "iref_ua = $&iref"
echo "i_ibg1_ua = $&i1"
echo "i_ibg2_ua = $&i2"
echo "i_ibg3_ua = $&i3"
echo "i_ibg4_ua = $&i4"
echo "i_ibg5_ua = $&i5"
echo "i_ibd_ua = $&id"
echo "vcalp_mv = $&vcp"
echo "vcaln_mv = $&vcn"
echo "vx_err_mv = $&vx"
echo "ivref_ua = $&iref_vref"
echo "idd_ua = $&idd"
echo "idd_internal_ua = $&iint"
* --- copy-to-copy mismatch (with --samples)
let m2 = (i2/i1 - 1)*100
let m3 = (i3/i1 - 1)*100
let m4 = (i4/i1 - 1)*100
let m5 = (i5/i1 - 1)*100
let md = (id/i1 - 1)*100
let mr = (i1/iref - 1)*100
echo "mm_ibg2_pct = $&m2"
echo "mm_ibg3_pct = $&m3"
echo "mm_ibg4_pct = $&m4"
echo "mm_ibg5_pct = $&m5"
echo "mm_ibd_pct = $&md"
echo "mm_ibg1_iref_pct = $&mr"
* --- output compliance
let vtop = v(vdd) - 0.45
dc vn1 0.3 $&vtop 0.01
let ib = i(vl1)
let flat = (vecmax(ib) - vecmin(ib))/mean(ib)*100
echo "ibg_flat_pct = $&flat"
* --- closed-loop response
ac dec 20 1k 1g
let hx = db(v(xdut.x))
let pk = vecmax(hx)
echo "loop_peak_db = $&pk"
meas ac loop_f3db_hz when hx=-3 fall=1
let f3 = loop_f3db_hz/1e6
echo "loop_f3db_mhz = $&f3"
* --- loop gain by injection
alter vref acmag=0
alter @v.xdut.vlp[acmag]=1
ac dec 40 1k 1g
let tl = -v(xdut.x)/v(xdut.xg)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_hz when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm_deg = 180 + phu
let ugf_mhz = ugf_hz/1e6
let t0_db = tdb[0]
echo "loop_t0_db = $&t0_db"
echo "loop_ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
* --- start-up
tran 10n 20u
let ibt = i(vl1)
let ifin = ibt[length(ibt)-1]
let lo = ifin*0.99
let hi = ifin*1.01
meas tran t_below when ibt=lo cross=last
meas tran t_above when ibt=hi cross=last
let tst_us = max(t_below, t_above)*1e6
let ifin_ua = ifin*1e6
echo "startup_us = $&tst_us"
echo "i_ibg1_after_startup_ua = $&ifin_ua"
.endc
.end
