* Well sizes for the bench tests

* Size the wells near the drawn stage's
.param pw_area=80e-12 pw_perim=40e-6 dnw_area=200e-12 dnw_perim=60e-6
