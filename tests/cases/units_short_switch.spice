.subckt sb_sru a vg dump phi phib vss
XR1 a x vss rhigh w=1u l=43.5u m=1 b=0
XM1 x phi vg vss sg13_lv_nmos w=0.5u l=1.6u ng=1 m=1
XM2 x phib dump vss sg13_lv_nmos w=0.5u l=1.6u ng=1 m=1
XC1 x vss cparasitic C=3f
.ends sb_sru
.subckt sb_sru4 a vg dump phi phib vss
XR1 a n1 vss rhigh w=1u l=43.5u m=1 b=0
XR2 n1 n2 vss rhigh w=1u l=43.5u m=1 b=0
XR3 n2 n3 vss rhigh w=1u l=43.5u m=1 b=0
XR4 n3 x vss rhigh w=1u l=43.5u m=1 b=0
XM1 x phi s1 vss sg13_lv_nmos w=0.5u l=1.6u ng=1 m=1
XM2 s1 phi s2 vss sg13_lv_nmos w=0.5u l=1.6u ng=1 m=1
XM4 s3 phi vg vss sg13_lv_nmos w=0.5u l=1.6u ng=1 m=1
XM5 x phib dump vss sg13_lv_nmos w=0.5u l=1.6u ng=1 m=1
XC1 n1 vss cparasitic C=3f
.ends sb_sru4
