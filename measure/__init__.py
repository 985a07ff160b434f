"""umafold measurement: static transfer, output codes and spectrum of the ADC.

Units: vd = VINP - VINN in volts; LSB = 8 mV nominal; position k = (vd + 0.256)/0.008;
code n holds k in [n, n+1); transitions T1..T63 lie at ideal k = 1..63.
"""
