{{circuit}}

* One batch process runs its chunks of points through the .control loop,
* the circuit reset to its initial state between chunks, as a libngspice
* worker does (agwire.char.ngshared).
.control
set rawfmt=binary
{{chunks}}
quit
.endc
.end
