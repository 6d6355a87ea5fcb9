.subckt orrmill VDDA VSSA INP INN OUTP OUTN EN MUTE BIAS_OK
xbias VDDA VSSA EN NB_IN NB_MIX NB_FB NB_OUT VICM VRFCM VLOCM PRE PREB KICK BIAS_OK bias
xinput VDDA VSSA INP INN RFP RFN VICM VRFCM NB_IN PRE PREB input_buffer
xcore VDDA VSSA RFP RFN DIVP DIVN VLOCM NB_MIX NB_FB PRE PREB KICK divider_core
xoutput VDDA VSSA DIVP DIVN OUTP OUTN MUTE_RETIMED NB_OUT GP GN output_buffer
xretimer VDDA VSSA GP GN EN MUTE MUTE_RETIMED NB_OUT mute_retimer

* wire loads, first estimates
cwrfp RFP VSSA 15f
cwrfn RFN VSSA 15f
cwdivp DIVP VSSA 8f
cwdivn DIVN VSSA 8f
cwoutp OUTP VSSA 20f
cwoutn OUTN VSSA 20f
cwnbin NB_IN VSSA 20f
cwnbmix NB_MIX VSSA 20f
cwnbfb NB_FB VSSA 20f
cwnbout NB_OUT VSSA 20f
cwmute MUTE_RETIMED VSSA 10f
cwicm VICM VSSA 15f
cwrfcm VRFCM VSSA 15f
cwlocm VLOCM VSSA 15f
cwpre PRE VSSA 15f
cwpreb PREB VSSA 15f
cwkick KICK VSSA 10f
.ends orrmill
