# CACE post-processing of the supply rows (supply current, mA, as tb_supply_op reports it): returned in A (CACE
# compares base SI units).
def postprocess(results, conditions):
    return {'supply_current': [i * 1e-3 for i in results['supply_current_ma']]}
