* state {{n}}: {{when}}
echo "@@ref state {{n}}"
{{alters}}
dc {{sweep}} {{vdd}} {{vstop}} {{vstep}}
meas dc s{{n}}_out FIND v({{out}}) AT={{vdd}}
{{meas}}
destroy all
