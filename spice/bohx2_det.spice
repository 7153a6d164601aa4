* bohx2 residue detector

.subckt bohx2_det VDDD VSSD V1 SP SN CLK DET_EN AZ AZL IDET CMPI CMPQ

* enable and comparator clock
xenb DET_ENB DET_EN VDDD VSSD sg13g2_inv_1
* The comparators fire on CLK's falling edge and their latches hold through the precharge, so the logic reads
* each decision on the next rising edge, where the codes move.
xclk CLKG CLK DET_ENB VDDD VSSD sg13g2_nor2_1

* quadrature split and bias
xquad VDDD VSSD V1 DET_EN DET_ENB IDET LI LQ PB bohx2_quad

* limiters, each servoed by the duty that its own mixer's switch gates see
xlimi VDDD VSSD PB DET_ENB LI DSI DSIB LOI LOIB bohx2_lim
xlimq VDDD VSSD PB DET_ENB LQ DSQ DSQB LOQ LOQB bohx2_lim

* isolation stage
xiso VDDD VSSD PB DET_ENB SP SN MIXP MIXN bohx2_iso

* mixers
xmixi VDDD VSSD PB MIXP MIXN LOI LOIB BIP BIN DSI DSIB DET_ENB bohx2_mixer
xmixq VDDD VSSD PB MIXP MIXN LOQ LOQB BQP BQN DSQ DSQB DET_ENB bohx2_mixer

* preamps: offset stored with the inputs parked while AZ is high, the live input while AZL is high
xprei VDDD VSSD PB BIP BIN AZ AIP AIN DET_ENB AZL bohx2_preamp
xpreq VDDD VSSD PB BQP BQN AZ AQP AQN DET_ENB AZL bohx2_preamp

* comparators
* The I inputs are swapped, so that each decision has the sign that the search steps against.
xcmpi VDDD VSSD CLKG AIN AIP CMPI CMPIB bohx2_strongarm
xcmpq VDDD VSSD CLKG AQP AQN CMPQ CMPQB bohx2_strongarm

.ends bohx2_det
