* Output stage well sizes for the bench tests

* Size the wells near a stage's
.param out_pw_area=120e-12 out_pw_perim=50e-6 out_pwx_area=20e-12 out_pwx_perim=20e-6
.param out_dnw_area=300e-12 out_dnw_perim=80e-6
