.model fanif_fit fanif
+ gain_lb = 5.0929658
+ gain_hb = 5.0929858
+ fhp_lb = 1731156.1
+ fhp_hb = 1731163.6
+ fp1_lb = 4.1109227e+08
+ fp2_lb = 4.1109261e+08
+ fp1_hb = 4.1109869e+08
+ fp2_hb = 4.1110554e+08
+ gain20_lb = 9.9300612
+ gain20_hb = 9.9301021
+ fp1_20_lb = 2.6e+08
+ fp2_20_lb = 9.1e+08
+ fp1_20_hb = 2.6e+08
+ fp2_20_hb = 9.1e+08
+ vout_dc = 3.03037
+ kinj_lb = 0.010387904
+ kinj_hb = 0.010387904
+ kinj20_lb = 0.010224
+ kinj20_hb = 0.010224
+ iso_lb = 0.00055772493
+ iso_hb = 0.00071789329
+ tau_sw = 7.1474683e-08
