# CACE post-processing of the DAC rows (code, I of trim DAC A, trim DAC B, global DAC): max |DNL| over codes
# 1..255 with the end-point LSB, per DAC, as ::daclin::dnl_inl (sim/dac_linearity.tcl). Needs the full sweep
# (256 codes, the bench's run 0).
def max_dnl(cur):
    lsb = (cur[255] - cur[0]) / 255.0
    return max(abs((cur[c] - cur[c - 1]) / lsb - 1.0) for c in range(1, 256))

def postprocess(results, conditions):
    by = {}
    for c, a, b, g in zip(results['code'], results['i_ta'], results['i_tb'], results['i_g']):
        by[int(round(c))] = (a, b, g)
    if sorted(by) != list(range(256)):
        raise ValueError('DNL needs the 256 codes, got %d' % len(by))
    return {'dac_dnl': [max_dnl([by[c][k] for c in range(256)]) for k in range(3)]}
