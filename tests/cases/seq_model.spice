.model fanif_fit fanif
+ gain_lb = 5.0929658
+ gain_hb = 5.0929858
+ vout_dc = 3.03037
+ kinj_lb = 0.010387904
+ iso_lb = 0.00055772493
+ iso_hb = 0.00071789329
+ tau_sw = 7.1474683e-08
