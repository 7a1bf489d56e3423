# CACE post-processing of the peaking rows (code, peaking time ns): error against spec/peaking_codes.tsv in %,
# as ::derive::peaking_codes (sim/derive.tcl). Returned as a fraction (CACE reads the limit's % as 1e-2).
import os

def table():
    t = {}
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'spec', 'peaking_codes.tsv')
    head = None
    for line in open(path):
        if line.startswith('#') or not line.strip():
            continue
        f = line.rstrip('\n').split('\t')
        if head is None:
            head = f
            continue
        r = dict(zip(head, f))
        t[int(r['code'])] = float(r['peaking_ns'])
    return t

def postprocess(results, conditions):
    t = table()
    return {'peaking_error': [abs(tp - t[int(c)]) / t[int(c)]
                              for c, tp in zip(results['code'], results['peaking_time'])]}
