* enable held high

Venable en_src 0 {vdd}
Renable en_src EN 100
