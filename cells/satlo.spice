* satlo top level
.subckt satlo VDD VSS IREF PD B0 B1 B2 VTUNE OUTP OUTN READY

* tank
* The wiring from the coil to the tank capacitors carries the circulating current.
* The series resistors stand for it until the drawn core is extracted with R.
xind COILP COILN VSS satlo_ind
rwcp COILP TANKP 0.25
rwcn COILN TANKN 0.25
xcore TANKP TANKN VTUNE B0 B1 B2 VTAIL VGN VBANK VBANK_LO SETTLE VDD VSS satlo_core

* bias and control
xbias IREF PD READY_INT VTAIL VGN VBANK VBANK_LO BIAS_OK PD_INT SETTLE IB_DET IB_CMP VDD VSS satlo_bias

* clock outputs
xbuf TANKP TANKN OUTP OUTN PD VDD VSS satlo_buffer

* swing detection
xdet TANKP TANKN PD_INT IB_DET HOLD REF VDD VSS satlo_detector
xcmp HOLD REF IB_CMP PD_INT BIAS_OK READY READY_INT VDD VSS satlo_comparator

* estimated wire loads
* Remove a block's entries when its drawn layout replaces the schematic, because
* the extraction then carries its own wiring. The tank entries stand for the
* leads from the drawn core to the coil, the buffer and the detector.
cwtp TANKP VSS 10f
cwtn TANKN VSS 10f
cwvt VTAIL VSS 20f
cwvg VGN VSS 10f
cwvb VBANK VSS 10f
cwvl VBANK_LO VSS 10f
cwbo BIAS_OK VSS 5f
cwri READY_INT VSS 5f
cwpi PD_INT VSS 10f
cwst SETTLE VSS 10f
cwid IB_DET VSS 5f
cwic IB_CMP VSS 5f
cwho HOLD VSS 3f
cwre REF VSS 3f
.ends satlo
