* sg13_lv stress: largest gate-to-source, gate-to-drain and drain-to-source voltage of every
* thin-oxide device over the whole run. Written by benches/stress.py from the deck and its circuits.
.control
* every entry starts at 99 V, so one that is never measured fails the rule
let lv_gs = vector(31)*0 + 99
let lv_gd = vector(31)*0 + 99
let lv_ds = vector(31)*0 + 99
let lv_gs[0] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[0] = vecmax(abs(v(xbias.pg)-v(xbias.va)))
let lv_ds[0] = vecmax(abs(v(xbias.va)-v(vdd)))
let lv_gs[1] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[1] = vecmax(abs(v(xbias.pg)-v(xbias.vb)))
let lv_ds[1] = vecmax(abs(v(xbias.vb)-v(vdd)))
let lv_gs[2] = vecmax(abs(v(xbias.vb)-v(xbias.atail)))
let lv_gd[2] = vecmax(abs(v(xbias.vb)-v(xbias.ad)))
let lv_ds[2] = vecmax(abs(v(xbias.ad)-v(xbias.atail)))
let lv_gs[3] = vecmax(abs(v(xbias.va)-v(xbias.atail)))
let lv_gd[3] = vecmax(abs(v(xbias.va)-v(xbias.pg)))
let lv_ds[3] = vecmax(abs(v(xbias.pg)-v(xbias.atail)))
let lv_gs[4] = vecmax(abs(v(xbias.ad)-v(vdd)))
let lv_gd[4] = vecmax(abs(v(xbias.ad)-v(xbias.ad)))
let lv_ds[4] = vecmax(abs(v(xbias.ad)-v(vdd)))
let lv_gs[5] = vecmax(abs(v(xbias.ad)-v(vdd)))
let lv_gd[5] = vecmax(abs(v(xbias.ad)-v(xbias.pg)))
let lv_ds[5] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gs[6] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[6] = vecmax(abs(v(xbias.pg)-v(xbias.tbias)))
let lv_ds[6] = vecmax(abs(v(xbias.tbias)-v(vdd)))
let lv_gs[7] = vecmax(abs(v(xbias.tbias)))
let lv_gd[7] = vecmax(abs(v(xbias.tbias)-v(xbias.tbias)))
let lv_ds[7] = vecmax(abs(v(xbias.tbias)))
let lv_gs[8] = vecmax(abs(v(xbias.tbias)))
let lv_gd[8] = vecmax(abs(v(xbias.tbias)-v(xbias.atail)))
let lv_ds[8] = vecmax(abs(v(xbias.atail)))
let lv_gs[9] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[9] = vecmax(abs(v(xbias.pg)-v(xbias.sense)))
let lv_ds[9] = vecmax(abs(v(xbias.sense)-v(vdd)))
let lv_gs[10] = vecmax(abs(v(xbias.sdiode)-v(vdd)))
let lv_gd[10] = vecmax(abs(v(xbias.sdiode)-v(xbias.sdiode)))
let lv_ds[10] = vecmax(abs(v(xbias.sdiode)-v(vdd)))
let lv_gs[11] = vecmax(abs(v(xbias.sdiode)-v(vdd)))
let lv_gd[11] = vecmax(abs(v(xbias.sdiode)-v(xbias.sub)))
let lv_ds[11] = vecmax(abs(v(xbias.sub)-v(vdd)))
let lv_gs[12] = vecmax(abs(v(vdd)))
let lv_gd[12] = vecmax(abs(v(vdd)-v(xbias.sub)))
let lv_ds[12] = vecmax(abs(v(xbias.sub)))
let lv_gs[13] = vecmax(abs(v(xbias.sub)-v(vdd)))
let lv_gd[13] = vecmax(abs(v(xbias.sub)-v(xbias.su)))
let lv_ds[13] = vecmax(abs(v(xbias.su)-v(vdd)))
let lv_gs[14] = vecmax(abs(v(xbias.sub)))
let lv_gd[14] = vecmax(abs(v(xbias.sub)-v(xbias.su)))
let lv_ds[14] = vecmax(abs(v(xbias.su)))
let lv_gs[15] = vecmax(abs(v(xbias.su)))
let lv_gd[15] = vecmax(abs(v(xbias.su)-v(xbias.pg)))
let lv_ds[15] = vecmax(abs(v(xbias.pg)))
let lv_gs[16] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[16] = vecmax(abs(v(xbias.pg)-v(xbias.vraw)))
let lv_ds[16] = vecmax(abs(v(xbias.vraw)-v(vdd)))
let lv_gs[17] = vecmax(abs(v(rst)-v(vref)))
let lv_gd[17] = vecmax(abs(v(rst)-v(xbias.vraw)))
let lv_ds[17] = vecmax(abs(v(xbias.vraw)-v(vref)))
let lv_gs[18] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[18] = vecmax(abs(v(xbias.pg)-v(ibias_reg)))
let lv_ds[18] = vecmax(abs(v(ibias_reg)-v(vdd)))
let lv_gs[19] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[19] = vecmax(abs(v(xbias.pg)-v(ibias_vco)))
let lv_ds[19] = vecmax(abs(v(ibias_vco)-v(vdd)))
let lv_gs[20] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[20] = vecmax(abs(v(xbias.pg)-v(ibias_cml1)))
let lv_ds[20] = vecmax(abs(v(ibias_cml1)-v(vdd)))
let lv_gs[21] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[21] = vecmax(abs(v(xbias.pg)-v(ibias_cml2)))
let lv_ds[21] = vecmax(abs(v(ibias_cml2)-v(vdd)))
let lv_gs[22] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[22] = vecmax(abs(v(xbias.pg)-v(ibias_buf)))
let lv_ds[22] = vecmax(abs(v(ibias_buf)-v(vdd)))
let lv_gs[23] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[23] = vecmax(abs(v(xbias.pg)-v(ibias_int)))
let lv_ds[23] = vecmax(abs(v(ibias_int)-v(vdd)))
let lv_gs[24] = vecmax(abs(v(xbias.pg)-v(vdd)))
let lv_gd[24] = vecmax(abs(v(xbias.pg)-v(ibias_dac)))
let lv_ds[24] = vecmax(abs(v(ibias_dac)-v(vdd)))
let lv_gs[25] = vecmax(abs(v(vco_diode)))
let lv_gd[25] = vecmax(abs(v(vco_diode)-v(vco_diode)))
let lv_ds[25] = vecmax(abs(v(vco_diode)))
let lv_gs[26] = vecmax(abs(v(ibias_cml1)))
let lv_gd[26] = vecmax(abs(v(ibias_cml1)-v(ibias_cml1)))
let lv_ds[26] = vecmax(abs(v(ibias_cml1)))
let lv_gs[27] = vecmax(abs(v(ibias_cml2)))
let lv_gd[27] = vecmax(abs(v(ibias_cml2)-v(ibias_cml2)))
let lv_ds[27] = vecmax(abs(v(ibias_cml2)))
let lv_gs[28] = vecmax(abs(v(ibias_buf)))
let lv_gd[28] = vecmax(abs(v(ibias_buf)-v(ibias_buf)))
let lv_ds[28] = vecmax(abs(v(ibias_buf)))
let lv_gs[29] = vecmax(abs(v(ibias_int)))
let lv_gd[29] = vecmax(abs(v(ibias_int)-v(ibias_int)))
let lv_ds[29] = vecmax(abs(v(ibias_int)))
let lv_gs[30] = vecmax(abs(v(ibias_dac)))
let lv_gd[30] = vecmax(abs(v(ibias_dac)-v(ibias_dac)))
let lv_ds[30] = vecmax(abs(v(ibias_dac)))

* worst device
let lv_gate = (lv_gs + lv_gd + abs(lv_gs - lv_gd))/2
let lv_worst = (lv_gate + lv_ds + abs(lv_gate - lv_ds))/2
let lv_stress_max_v = vecmax(lv_worst)
let lv_gate_max_v = vecmax(lv_gate)
let lv_drain_source_max_v = vecmax(lv_ds)
let lv_devices = 31
print lv_stress_max_v lv_gate_max_v lv_drain_source_max_v lv_devices
let k = 0
foreach device xbias.xmca xbias.xmcb xbias.xman1 xbias.xman2 xbias.xmap1 xbias.xmap2 xbias.xmtp xbias.xmtd xbias.xmtail xbias.xmsc xbias.xmsd xbias.xmsm xbias.xmsk xbias.xmip xbias.xmin xbias.xmst xbias.xmout xbias.xmsw xbias.xmreg xbias.xmvco xbias.xmcml1 xbias.xmcml2 xbias.xmbuf xbias.xmint xbias.xmdac
  if lv_worst[k] eq lv_stress_max_v
    echo "worst sg13_lv device: $device"
  end
  let k = k + 1
end
foreach device xdvco xdcml1 xdcml2 xdbuf xdint xddac
  if lv_worst[k] eq lv_stress_max_v
    echo "worst sg13_lv device: $device"
  end
  let k = k + 1
end
.endc
* HBT stress: largest collector-to-emitter and collector-to-base voltage of every npn13G2 over
* the whole run, beside the process specification's minimum BVCEO and BVCBO.
.control
let hbt_vce = vector(10)*0 + 99
let hbt_vcb = vector(10)*0 + 99
let hbt_vce[0] = vecmax(v(xbias.va))
let hbt_vcb[0] = vecmax(0*time)
let hbt_vce[1] = vecmax(v(xbias.ve))
let hbt_vcb[1] = vecmax(0*time)
let hbt_vce[2] = vecmax(v(xbias.ve))
let hbt_vcb[2] = vecmax(0*time)
let hbt_vce[3] = vecmax(v(xbias.ve))
let hbt_vcb[3] = vecmax(0*time)
let hbt_vce[4] = vecmax(v(xbias.ve))
let hbt_vcb[4] = vecmax(0*time)
let hbt_vce[5] = vecmax(v(xbias.ve))
let hbt_vcb[5] = vecmax(0*time)
let hbt_vce[6] = vecmax(v(xbias.ve))
let hbt_vcb[6] = vecmax(0*time)
let hbt_vce[7] = vecmax(v(xbias.ve))
let hbt_vcb[7] = vecmax(0*time)
let hbt_vce[8] = vecmax(v(xbias.ve))
let hbt_vcb[8] = vecmax(0*time)
let hbt_vce[9] = vecmax((v(xbias.sdiode)-v(xbias.semit)))
let hbt_vcb[9] = vecmax((v(xbias.sdiode)-v(xbias.sense)))

* worst devices and margins
let hbt_vce_max_v = vecmax(hbt_vce)
let hbt_vcb_max_v = vecmax(hbt_vcb)
let bvceo_min_v = 1.4
let bvcbo_min_v = 3.8
let bvceo_margin_v = bvceo_min_v - hbt_vce_max_v
let bvcbo_margin_v = bvcbo_min_v - hbt_vcb_max_v
let hbt_devices = 10
print hbt_vce_max_v bvceo_min_v bvceo_margin_v hbt_vcb_max_v bvcbo_min_v bvcbo_margin_v hbt_devices
let k = 0
foreach device xbias.xqa xbias.xqb0 xbias.xqb1 xbias.xqb2 xbias.xqb3 xbias.xqb4 xbias.xqb5 xbias.xqb6 xbias.xqb7 xbias.xqs
  if hbt_vce[k] eq hbt_vce_max_v
    echo "worst HBT Vce: $device"
  end
  if hbt_vcb[k] eq hbt_vcb_max_v
    echo "worst HBT Vcb: $device"
  end
  let k = k + 1
end
.endc
