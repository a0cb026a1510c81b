.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=1.5E-15 CJSW=40E-18)
