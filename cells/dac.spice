* ============================================================================
*  dac.spice    threshold current DAC and pedestal sink
* ============================================================================
* Every unit source is its own instance so that it draws its own mismatch.
* A switch pair with its gates at the rails steers each unit. The on switch
* runs as a cascode while INR is low, and the dump diode keeps the unit's
* drain near the level it has when steered into INR.

* ----------------------------------------------------------------------------
*  Unit cell
* ----------------------------------------------------------------------------
* Source: low VT, 1.8 um2 at 0.48 V overdrive, about 6 % current sigma a
* unit, so 0.1 uA over the 10 added codes. The small gate area lets IDAC
* settle in 109 ns to 137 ns after PD falls. VSG is 1.05 V at ss_cold,
* under VDD - 0.3 V for the bias block's sink. Switches: minimum low-VT
* devices, to keep their charge injection small. LINE high steers the unit
* into INR.

.subckt dac_unit VDD IDAC INR DUMP LINE LINEB
xcs    UNIT   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi    INR    LINEB  UNIT   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd    DUMP   LINE   UNIT   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends dac_unit

* ----------------------------------------------------------------------------
*  Bank unit
* ----------------------------------------------------------------------------
* A plain unit gives 0.5045 uA at INR at tt. The source 35 nm longer trims
* a bank unit to 0.4998 uA, so the three settings add 1.4995, 2.9990 and
* 4.4984 uA, within 0.002 uA of 1.5, 3 and 4.5 uA.

.subckt dac_bank_unit VDD IDAC INR DUMP LINE LINEB
xcs    UNIT   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.235
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi    INR    LINEB  UNIT   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd    DUMP   LINE   UNIT   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends dac_bank_unit

.subckt dac VDD VSS INR IDAC PD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 HALF
+ BANK0 BANK1

* ----------------------------------------------------------------------------
*  Reference
* ----------------------------------------------------------------------------
* 20 units take the 10 uA from IDAC, so each unit copies exactly one
* reference finger at every corner
xref01 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref02 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref03 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref04 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref05 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref06 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref07 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref08 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref09 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref10 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref11 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref12 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref13 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref14 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref15 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref16 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref17 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref18 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref19 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref20 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* 20 on switches in series give the reference the drain voltage of a
* steered unit, to avoid a gain error from channel-length modulation
xrsw   IDAC   VSS    REFD   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35  m=20
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
*  Unit cells
* ----------------------------------------------------------------------------

* binary D0, 1 unit
xu0    VDD IDAC INR DUMP D0  D0B  dac_unit

* binary D1, 2 units
xu1a   VDD IDAC INR DUMP D1  D1B  dac_unit
xu1b   VDD IDAC INR DUMP D1  D1B  dac_unit

* binary D2, 4 units
xu2a   VDD IDAC INR DUMP D2  D2B  dac_unit
xu2b   VDD IDAC INR DUMP D2  D2B  dac_unit
xu2c   VDD IDAC INR DUMP D2  D2B  dac_unit
xu2d   VDD IDAC INR DUMP D2  D2B  dac_unit

* segment D3, 8 units
xu3a   VDD IDAC INR DUMP D3  D3B  dac_unit
xu3b   VDD IDAC INR DUMP D3  D3B  dac_unit
xu3c   VDD IDAC INR DUMP D3  D3B  dac_unit
xu3d   VDD IDAC INR DUMP D3  D3B  dac_unit
xu3e   VDD IDAC INR DUMP D3  D3B  dac_unit
xu3f   VDD IDAC INR DUMP D3  D3B  dac_unit
xu3g   VDD IDAC INR DUMP D3  D3B  dac_unit
xu3h   VDD IDAC INR DUMP D3  D3B  dac_unit

* segment D4, 8 units
xu4a   VDD IDAC INR DUMP D4  D4B  dac_unit
xu4b   VDD IDAC INR DUMP D4  D4B  dac_unit
xu4c   VDD IDAC INR DUMP D4  D4B  dac_unit
xu4d   VDD IDAC INR DUMP D4  D4B  dac_unit
xu4e   VDD IDAC INR DUMP D4  D4B  dac_unit
xu4f   VDD IDAC INR DUMP D4  D4B  dac_unit
xu4g   VDD IDAC INR DUMP D4  D4B  dac_unit
xu4h   VDD IDAC INR DUMP D4  D4B  dac_unit

* segment D5, 8 units
xu5a   VDD IDAC INR DUMP D5  D5B  dac_unit
xu5b   VDD IDAC INR DUMP D5  D5B  dac_unit
xu5c   VDD IDAC INR DUMP D5  D5B  dac_unit
xu5d   VDD IDAC INR DUMP D5  D5B  dac_unit
xu5e   VDD IDAC INR DUMP D5  D5B  dac_unit
xu5f   VDD IDAC INR DUMP D5  D5B  dac_unit
xu5g   VDD IDAC INR DUMP D5  D5B  dac_unit
xu5h   VDD IDAC INR DUMP D5  D5B  dac_unit

* segment D6, 8 units
xu6a   VDD IDAC INR DUMP D6  D6B  dac_unit
xu6b   VDD IDAC INR DUMP D6  D6B  dac_unit
xu6c   VDD IDAC INR DUMP D6  D6B  dac_unit
xu6d   VDD IDAC INR DUMP D6  D6B  dac_unit
xu6e   VDD IDAC INR DUMP D6  D6B  dac_unit
xu6f   VDD IDAC INR DUMP D6  D6B  dac_unit
xu6g   VDD IDAC INR DUMP D6  D6B  dac_unit
xu6h   VDD IDAC INR DUMP D6  D6B  dac_unit

* segment D7, 8 units
xu7a   VDD IDAC INR DUMP D7  D7B  dac_unit
xu7b   VDD IDAC INR DUMP D7  D7B  dac_unit
xu7c   VDD IDAC INR DUMP D7  D7B  dac_unit
xu7d   VDD IDAC INR DUMP D7  D7B  dac_unit
xu7e   VDD IDAC INR DUMP D7  D7B  dac_unit
xu7f   VDD IDAC INR DUMP D7  D7B  dac_unit
xu7g   VDD IDAC INR DUMP D7  D7B  dac_unit
xu7h   VDD IDAC INR DUMP D7  D7B  dac_unit

* segment D8, 8 units
xu8a   VDD IDAC INR DUMP D8  D8B  dac_unit
xu8b   VDD IDAC INR DUMP D8  D8B  dac_unit
xu8c   VDD IDAC INR DUMP D8  D8B  dac_unit
xu8d   VDD IDAC INR DUMP D8  D8B  dac_unit
xu8e   VDD IDAC INR DUMP D8  D8B  dac_unit
xu8f   VDD IDAC INR DUMP D8  D8B  dac_unit
xu8g   VDD IDAC INR DUMP D8  D8B  dac_unit
xu8h   VDD IDAC INR DUMP D8  D8B  dac_unit

* segment D9, 8 units
xu9a   VDD IDAC INR DUMP D9  D9B  dac_unit
xu9b   VDD IDAC INR DUMP D9  D9B  dac_unit
xu9c   VDD IDAC INR DUMP D9  D9B  dac_unit
xu9d   VDD IDAC INR DUMP D9  D9B  dac_unit
xu9e   VDD IDAC INR DUMP D9  D9B  dac_unit
xu9f   VDD IDAC INR DUMP D9  D9B  dac_unit
xu9g   VDD IDAC INR DUMP D9  D9B  dac_unit
xu9h   VDD IDAC INR DUMP D9  D9B  dac_unit
* ----------------------------------------------------------------------------
*  Half-unit cell
* ----------------------------------------------------------------------------
* 0.20 uA at tt, not half of the 0.50 uA LSB. It centres the armed error,
* which also carries the DAC's gain error over the 10 added codes (+0.045 uA)
* and the comparator's armed trip point, 0.07 mV (0.01 uA) above its search
* trip point.
xch1   UHM    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.95
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xch2   UH     IDAC   UHM    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.95
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsih   INR    HALFB  UH     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsdh   DUMP   HALF   UH     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
*  Threshold bank
* ----------------------------------------------------------------------------
* The bank lines rise with HYST_EN, so the bank adds to the armed threshold
* only and leaves the search alone.

* BANK0, 3 units, 1.5 uA
xk0a   VDD IDAC INR DUMP BANK0 BANK0B dac_bank_unit
xk0b   VDD IDAC INR DUMP BANK0 BANK0B dac_bank_unit
xk0c   VDD IDAC INR DUMP BANK0 BANK0B dac_bank_unit

* BANK1, 6 units, 3.0 uA
xk1a   VDD IDAC INR DUMP BANK1 BANK1B dac_bank_unit
xk1b   VDD IDAC INR DUMP BANK1 BANK1B dac_bank_unit
xk1c   VDD IDAC INR DUMP BANK1 BANK1B dac_bank_unit
xk1d   VDD IDAC INR DUMP BANK1 BANK1B dac_bank_unit
xk1e   VDD IDAC INR DUMP BANK1 BANK1B dac_bank_unit
xk1f   VDD IDAC INR DUMP BANK1 BANK1B dac_bank_unit

* ----------------------------------------------------------------------------
*  Dump
* ----------------------------------------------------------------------------
* wide, so the level moves about 0.2 V between one unit and all of them
xdump  DUMP   DUMP   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
*  Pedestal
* ----------------------------------------------------------------------------
* 2.5 uA from five units into five diode fingers, 28 fingers out of INR.
* Two fingers above the middle code, because the dark trip code of the
* nominal channel sits 1 to 2 codes low at every corner.
xpc1   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc2   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc3   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc4   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc5   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4.2
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Short L keeps NGATE settled within the wake time. The pedestal then
* moves 4 to 8 % over the INR range, which the calibration removes.
xnd    NGATE  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.5   l=2     nf=5
+ ad=0.435  as=0.435  pd=2.74   ps=2.74
xped   INR    NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=14    l=2     nf=28
+ ad=2.03   as=2.175  pd=8.12   ps=10.9

* ----------------------------------------------------------------------------
*  Complements
* ----------------------------------------------------------------------------
* PMOS at l=0.35 because 0.15 um devices leak about 40 nA each at ff_hot
xip0   D0B    D0     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin0   D0B    D0     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip1   D1B    D1     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin1   D1B    D1     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip2   D2B    D2     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin2   D2B    D2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip3   D3B    D3     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin3   D3B    D3     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip4   D4B    D4     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin4   D4B    D4     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip5   D5B    D5     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin5   D5B    D5     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip6   D6B    D6     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin6   D6B    D6     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip7   D7B    D7     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin7   D7B    D7     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip8   D8B    D8     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin8   D8B    D8     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xip9   D9B    D9     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xin9   D9B    D9     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xiph   HALFB  HALF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xinh   HALFB  HALF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xipk0  BANK0B BANK0  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xink0  BANK0B BANK0  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xipk1  BANK1B BANK1  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xink1  BANK1B BANK1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
*  Power-down
* ----------------------------------------------------------------------------
xpdp   PDB    PD     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.35
+ ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xpdn   PDB    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* gate lines to their off rails
xoffp  IDAC   PDB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.35
+ ad=0.29   as=0.29   pd=2.58   ps=2.58
xoffn  NGATE  PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15
+ ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends dac
