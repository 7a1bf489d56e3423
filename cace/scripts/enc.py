# CACE post-processing of the ENC rows (leak uA, rf, code, ENC e-): the spec row's cases, 2 uA at codes 4 and 5
# (they bracket 8 ns) with both feedback settings, as ::derive::enc_noise (sim/derive_noise.tcl).
def postprocess(results, conditions):
    return {'enc': [e for lk, rf, c, e in zip(results['leak'], results['rf'], results['code'], results['enc_case'])
                    if int(lk) == 2 and int(c) in (4, 5)]}
