# CACE post-processing of the time-walk rows (charge fC, delay ns): walk = latest - earliest delay, as
# ::derive::time_walk (sim/derive.tcl). Returned in s (CACE compares base SI units).
def postprocess(results, conditions):
    d = results['delay']
    return {'time_walk': [(max(d) - min(d)) * 1e-9]}
