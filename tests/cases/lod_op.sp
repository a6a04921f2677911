* One extracted transistor, with the sa/sb written from the layout and without:
* the operating-point drain current at |Vgs| = |Vds| = VDD, and the sa/sb
* the model holds, read back from the instance (ngspice drops a misspelt
* instance parameter silently, so a clean run proves nothing).
.lib {{models}} tt
.temp 25
.option num_threads=1
Vd d 0 {{vd}}
Xwith d d 0 0 {{model}} {{params}}
Xwithout d d 0 0 {{model}} {{bare}}
.control
op
print @m.xwith.m{{model}}[id] @m.xwithout.m{{model}}[id]
print @m.xwith.m{{model}}[sa] @m.xwith.m{{model}}[sb] @m.xwithout.m{{model}}[sa]
quit
.endc
.end
