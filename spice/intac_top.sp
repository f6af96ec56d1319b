* ==============================================================================
* intac_top.sp   INTAC chopper instrumentation amplifier, top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

* Everything but the clock generator. The chain benches that run the clock
* generator's co-simulation view instantiate this core beside that view.
.subckt intac_core INP INN OUTAP OUTAN OUTBP OUTBN CHA CHB PH1 PH2 PH3 PH4 GRSTN
+ IBIAS VDDA VDDD VSS

xbias    IBIAS VBN VBP VCN VCP VCM VDDA VSS                intac_bias
xchopper INP INN CINP CINN CHA CHB VDDD VSS                intac_chopper
xgain    CINP CINN OP ON VCM VBN VBP VCN VCP GRSTN VDDA VSS intac_gainstage
xdemod   OP ON PH1 PH2 PH3 PH4 OUTAP OUTAN OUTBP OUTBN VDDD VSS intac_demod

* clock wire loads
* The clock nets run from the generator across the chopper and demodulator rows.
xwcha   CHA   VSS cparasitic c=20f
xwchb   CHB   VSS cparasitic c=20f
xwph1   PH1   VSS cparasitic c=30f
xwph2   PH2   VSS cparasitic c=30f
xwph3   PH3   VSS cparasitic c=30f
xwph4   PH4   VSS cparasitic c=30f
xwgrst  GRSTN VSS cparasitic c=10f

* signal and bias wire loads
xwcinp  CINP  VSS cparasitic c=15f
xwcinn  CINN  VSS cparasitic c=15f
xwop    OP    VSS cparasitic c=30f
xwon    ON    VSS cparasitic c=30f
xwvbn   VBN   VSS cparasitic c=10f
xwvbp   VBP   VSS cparasitic c=10f
xwvcn   VCN   VSS cparasitic c=10f
xwvcp   VCP   VSS cparasitic c=10f
xwvcm   VCM   VSS cparasitic c=10f

.ends intac_core

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------

.subckt intac_top INP INN OUTAP OUTAN OUTBP OUTBN CLK RSTN IBIAS VDDA VDDD VSS

xclkgen  CLK RSTN CHA CHB PH1 PH2 PH3 PH4 GRSTN VDDD VSS   intac_clkgen
xcore    INP INN OUTAP OUTAN OUTBP OUTBN CHA CHB PH1 PH2 PH3 PH4 GRSTN
+        IBIAS VDDA VDDD VSS                               intac_core

.ends intac_top
