* AC-coupled 50 ohm tone source

Vrf rf_src 0 dc 0 sin(0 {rf_emf} {f_in})
Rrf rf_src rf_ac 50
Crf rf_ac RFIN 50p
