* ngspice default accuracy settings (reltol=1e-3, abstol=1e-12, vntol=1e-6)
