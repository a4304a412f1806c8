* Settled-state check of a closed-loop window
.control
let settled = 0
unlet cm_m cm_2 cm_m_err_mv cm_m_drift_mv cm_2_mv cm_2_drift_mv vcm_mv
* node M's and integrator 2's common mode over the window, against the macro's own V_CM
let cm_m = (v(xdut.mip) + v(xdut.min) + v(xdut.mqp) + v(xdut.mqn)) / 4
let cm_2 = (v(outip) + v(outin) + v(outqp) + v(outqn)) / 4
let nq = floor(length(cm_m) / 4)
let nl = length(cm_m) - 1
let n3 = nl - nq
let cm_m_err_mv = (mean(cm_m) - mean(v(xdut.vcm))) * 1e3
let cm_m_drift_mv = (mean(cm_m[$&n3,$&nl]) - mean(cm_m[0,$&nq])) * 1e3
let cm_2_mv = mean(cm_2) * 1e3
let cm_2_drift_mv = (mean(cm_2[$&n3,$&nl]) - mean(cm_2[0,$&nq])) * 1e3
let vcm_mv = mean(v(xdut.vcm)) * 1e3
echo "vcm_mv = $&vcm_mv"
echo "cm_m_err_mv = $&cm_m_err_mv"
echo "cm_m_drift_mv = $&cm_m_drift_mv"
echo "cm_2_mv = $&cm_2_mv"
echo "cm_2_drift_mv = $&cm_2_drift_mv"
* limits (doc/design.md, settled start): 10 mV of offset, 5 mV of drift over the window
let settled = (abs(cm_m_err_mv) <= 10) & (abs(cm_m_drift_mv) <= 5)
echo "settled = $&settled"
.endc
