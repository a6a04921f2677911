meas dc s{{n}}_{{sup}} FIND i({{src}}) AT={{vdd}}
