# Recovered singular matrix read as an error

The corner script at first failed a pump run on ngspice's 'Warning: singular matrix', which gmin stepping recovers from during the operating point. Only lines that mean the run stopped count as errors now. A run that does not recover still reports a failed operating point.
