# CACE post-processing of the charge-response rows (leak, rf, charge fC, amp mV): gain = least-squares slope of
# the peak against the charge per leakage and feedback setting, as ::derive::charge_response (sim/derive.tcl).
# CACE compares base SI units: mV/fC is returned as V/C (x 1e12).
def slope(xs, ys):
    n = len(xs)
    sx, sy = sum(xs), sum(ys)
    sxx = sum(x * x for x in xs)
    sxy = sum(x * y for x, y in zip(xs, ys))
    return (n * sxy - sx * sy) / (n * sxx - sx * sx)

def postprocess(results, conditions):
    groups = {}
    for lk, rf, q, a in zip(results['leak'], results['rf'], results['charge'], results['amp']):
        groups.setdefault((int(lk), int(rf)), ([], []))
        groups[(int(lk), int(rf))][0].append(q)
        groups[(int(lk), int(rf))][1].append(a)
    out = {'gain': [], 'gain_rf25k': []}
    for (lk, rf), (qs, amps) in sorted(groups.items()):
        out['gain_rf25k' if rf else 'gain'].append(slope(qs, amps) * 1e12)
    return out
