# CACE post-processing of the Monte Carlo threshold rows (rest level, trip level of v(ap)-v(an), mV; one row per
# iteration, collated): offset = rest - trip per draw; mean and sample standard deviation over the draws, in V.
import statistics

def postprocess(results, conditions):
    off = [(r - t) * 1e-3 for r, t in zip(results['rest_level'], results['trip_level'])]
    return {'threshold_offset_mean': [statistics.mean(off)],
            'threshold_offset_sigma': [statistics.stdev(off) if len(off) > 1 else 0.0]}
