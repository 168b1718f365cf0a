* ============================================================================
*  dac.spice    threshold current DAC and pedestal sink
* ============================================================================
* Every unit source is its own instance so that it draws its own mismatch.
* A switch pair with its gates at the rails steers each unit. The on switch
* runs as a cascode while INR is low, and the dump diode keeps the unit's
* drain near the level it has when steered into INR.

.subckt dac VDD VSS INR IDAC PD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 HALF

* ----------------------------------------------------------------------------
*  Reference
* ----------------------------------------------------------------------------
* 20 units take the 10 uA from IDAC, so each unit copies exactly one
* reference finger at every corner
xref01 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref02 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref03 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref04 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref05 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref06 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref07 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref08 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref09 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref10 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref11 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref12 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref13 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref14 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref15 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref16 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref17 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref18 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref19 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xref20 REFD   IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* 20 on switches in series give the reference the drain voltage of a
* steered unit, to avoid a gain error from channel-length modulation
xrsw   IDAC   VSS    REFD   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35  m=20
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
*  Unit cells
* ----------------------------------------------------------------------------
* Sources: low VT, 3.5 um2 at 0.6 V overdrive for 2 % current sigma, and
* VSG stays under VDD - 0.3 V at ss_cold for the bias block's sink.
* Switches: minimum low-VT devices to keep their charge injection small.

* binary D0
xcs0   U0     IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi0   INR    D0B    U0     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd0   DUMP   D0     U0     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* binary D1
xcs1a  U1A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi1a  INR    D1B    U1A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd1a  DUMP   D1     U1A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs1b  U1B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi1b  INR    D1B    U1B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd1b  DUMP   D1     U1B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* binary D2
xcs2a  U2A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi2a  INR    D2B    U2A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd2a  DUMP   D2     U2A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs2b  U2B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi2b  INR    D2B    U2B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd2b  DUMP   D2     U2B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs2c  U2C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi2c  INR    D2B    U2C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd2c  DUMP   D2     U2C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs2d  U2D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi2d  INR    D2B    U2D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd2d  DUMP   D2     U2D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* segment D3
xcs3a  U3A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3a  INR    D3B    U3A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3a  DUMP   D3     U3A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs3b  U3B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3b  INR    D3B    U3B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3b  DUMP   D3     U3B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs3c  U3C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3c  INR    D3B    U3C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3c  DUMP   D3     U3C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs3d  U3D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3d  INR    D3B    U3D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3d  DUMP   D3     U3D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs3e  U3E    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3e  INR    D3B    U3E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3e  DUMP   D3     U3E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs3f  U3F    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3f  INR    D3B    U3F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3f  DUMP   D3     U3F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs3g  U3G    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3g  INR    D3B    U3G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3g  DUMP   D3     U3G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs3h  U3H    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi3h  INR    D3B    U3H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd3h  DUMP   D3     U3H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* segment D4
xcs4a  U4A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4a  INR    D4B    U4A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4a  DUMP   D4     U4A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs4b  U4B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4b  INR    D4B    U4B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4b  DUMP   D4     U4B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs4c  U4C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4c  INR    D4B    U4C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4c  DUMP   D4     U4C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs4d  U4D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4d  INR    D4B    U4D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4d  DUMP   D4     U4D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs4e  U4E    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4e  INR    D4B    U4E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4e  DUMP   D4     U4E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs4f  U4F    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4f  INR    D4B    U4F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4f  DUMP   D4     U4F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs4g  U4G    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4g  INR    D4B    U4G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4g  DUMP   D4     U4G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs4h  U4H    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi4h  INR    D4B    U4H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd4h  DUMP   D4     U4H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* segment D5
xcs5a  U5A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5a  INR    D5B    U5A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5a  DUMP   D5     U5A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs5b  U5B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5b  INR    D5B    U5B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5b  DUMP   D5     U5B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs5c  U5C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5c  INR    D5B    U5C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5c  DUMP   D5     U5C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs5d  U5D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5d  INR    D5B    U5D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5d  DUMP   D5     U5D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs5e  U5E    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5e  INR    D5B    U5E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5e  DUMP   D5     U5E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs5f  U5F    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5f  INR    D5B    U5F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5f  DUMP   D5     U5F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs5g  U5G    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5g  INR    D5B    U5G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5g  DUMP   D5     U5G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs5h  U5H    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi5h  INR    D5B    U5H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd5h  DUMP   D5     U5H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* segment D6
xcs6a  U6A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6a  INR    D6B    U6A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6a  DUMP   D6     U6A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs6b  U6B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6b  INR    D6B    U6B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6b  DUMP   D6     U6B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs6c  U6C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6c  INR    D6B    U6C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6c  DUMP   D6     U6C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs6d  U6D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6d  INR    D6B    U6D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6d  DUMP   D6     U6D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs6e  U6E    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6e  INR    D6B    U6E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6e  DUMP   D6     U6E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs6f  U6F    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6f  INR    D6B    U6F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6f  DUMP   D6     U6F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs6g  U6G    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6g  INR    D6B    U6G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6g  DUMP   D6     U6G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs6h  U6H    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi6h  INR    D6B    U6H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd6h  DUMP   D6     U6H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* segment D7
xcs7a  U7A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7a  INR    D7B    U7A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7a  DUMP   D7     U7A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs7b  U7B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7b  INR    D7B    U7B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7b  DUMP   D7     U7B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs7c  U7C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7c  INR    D7B    U7C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7c  DUMP   D7     U7C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs7d  U7D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7d  INR    D7B    U7D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7d  DUMP   D7     U7D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs7e  U7E    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7e  INR    D7B    U7E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7e  DUMP   D7     U7E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs7f  U7F    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7f  INR    D7B    U7F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7f  DUMP   D7     U7F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs7g  U7G    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7g  INR    D7B    U7G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7g  DUMP   D7     U7G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs7h  U7H    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi7h  INR    D7B    U7H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd7h  DUMP   D7     U7H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* segment D8
xcs8a  U8A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8a  INR    D8B    U8A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8a  DUMP   D8     U8A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs8b  U8B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8b  INR    D8B    U8B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8b  DUMP   D8     U8B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs8c  U8C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8c  INR    D8B    U8C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8c  DUMP   D8     U8C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs8d  U8D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8d  INR    D8B    U8D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8d  DUMP   D8     U8D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs8e  U8E    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8e  INR    D8B    U8E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8e  DUMP   D8     U8E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs8f  U8F    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8f  INR    D8B    U8F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8f  DUMP   D8     U8F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs8g  U8G    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8g  INR    D8B    U8G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8g  DUMP   D8     U8G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs8h  U8H    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi8h  INR    D8B    U8H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd8h  DUMP   D8     U8H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* segment D9
xcs9a  U9A    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9a  INR    D9B    U9A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9a  DUMP   D9     U9A    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs9b  U9B    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9b  INR    D9B    U9B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9b  DUMP   D9     U9B    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs9c  U9C    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9c  INR    D9B    U9C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9c  DUMP   D9     U9C    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs9d  U9D    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9d  INR    D9B    U9D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9d  DUMP   D9     U9D    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs9e  U9E    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9e  INR    D9B    U9E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9e  DUMP   D9     U9E    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs9f  U9F    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9f  INR    D9B    U9F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9f  DUMP   D9     U9F    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs9g  U9G    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9g  INR    D9B    U9G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9g  DUMP   D9     U9G    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xcs9h  U9H    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsi9h  INR    D9B    U9H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsd9h  DUMP   D9     U9H    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
*  Half-unit cell
* ----------------------------------------------------------------------------
* two units in series, 0.24 uA
xch1   UHM    IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xch2   UH     IDAC   UHM    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsih   INR    HALFB  UH     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsdh   DUMP   HALF   UH     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
*  Dump
* ----------------------------------------------------------------------------
* wide, so the level moves about 0.25 V between one unit and all of them
xdump  DUMP   DUMP   VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
*  Pedestal
* ----------------------------------------------------------------------------
* 2.5 uA from five units into five diode fingers, 26 fingers out of INR
xpc1   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc2   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc3   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc4   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpc5   NGATE  IDAC   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8.4
+ ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Short L keeps NGATE settled within the wake time. The pedestal then
* moves about 6 % over the INR range, which the calibration removes.
xnd    NGATE  NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.5   l=2     nf=5
+ ad=0.435  as=0.435  pd=2.74   ps=2.74
xped   INR    NGATE  VSS    VSS  sky130_fd_pr__nfet_01v8     w=13    l=2     nf=26
+ ad=1.885  as=2.03   pd=7.54   ps=10.12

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
