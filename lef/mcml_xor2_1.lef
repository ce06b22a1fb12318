VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mcml_xor2_1
  CLASS CORE ;
  FOREIGN mcml_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 19.200 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 19.200 4.000 ;
    END
  END VDD
  PIN SLEEPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.130000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.000 19.095 2.200 ;
    END
  END SLEEPB
  PIN VRFP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 0.170000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.840 19.095 3.040 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 1.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 1.160 19.095 1.360 ;
    END
  END VRFN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.032000 ;
    PORT
      LAYER Metal2 ;
        RECT 8.540 0.895 8.740 3.350 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.032000 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 0.895 12.100 2.845 ;
    END
  END Y_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER Metal2 ;
        RECT 9.020 1.305 9.220 2.105 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER Metal2 ;
        RECT 10.940 1.305 11.140 2.665 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 1.305 5.860 2.105 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 17.180 1.305 17.380 2.105 ;
    END
  END B_N
  OBS
      LAYER Metal1 ;
        RECT 0.500 2.370 0.760 3.560 ;
        RECT 1.010 2.370 1.450 2.730 ;
        RECT 8.000 2.370 8.260 3.560 ;
        RECT 8.510 2.370 8.770 3.030 ;
        RECT 11.360 2.370 11.620 3.560 ;
        RECT 11.870 2.370 12.130 3.030 ;
        RECT 1.270 2.160 1.450 2.370 ;
        RECT 0.755 1.350 1.015 2.160 ;
        RECT 1.270 2.000 11.875 2.160 ;
        RECT 1.270 1.140 1.450 2.000 ;
        RECT 3.370 1.510 3.670 1.560 ;
        RECT 5.610 1.510 5.910 1.560 ;
        RECT 8.970 1.510 9.270 1.560 ;
        RECT 10.890 1.510 11.190 1.560 ;
        RECT 14.055 1.510 14.355 1.560 ;
        RECT 16.095 1.510 16.395 1.560 ;
        RECT 17.130 1.510 17.430 1.560 ;
        RECT 1.970 1.350 5.070 1.510 ;
        RECT 5.610 1.350 7.705 1.510 ;
        RECT 7.955 1.350 9.745 1.510 ;
        RECT 9.995 1.350 11.785 1.510 ;
        RECT 12.545 1.350 14.355 1.510 ;
        RECT 14.585 1.350 16.395 1.510 ;
        RECT 16.625 1.350 18.415 1.510 ;
        RECT 3.370 1.340 3.670 1.350 ;
        RECT 5.610 1.340 5.910 1.350 ;
        RECT 8.970 1.340 9.270 1.350 ;
        RECT 10.890 1.340 11.190 1.350 ;
        RECT 14.055 1.340 14.355 1.350 ;
        RECT 16.095 1.340 16.395 1.350 ;
        RECT 17.130 1.340 17.430 1.350 ;
        RECT 0.180 0.780 0.760 1.140 ;
        RECT 1.010 0.780 1.450 1.140 ;
        RECT 1.630 0.220 1.890 1.140 ;
        RECT 2.510 0.440 2.770 1.140 ;
        RECT 3.390 0.220 3.650 1.140 ;
        RECT 4.270 0.440 4.530 1.140 ;
        RECT 5.150 0.220 5.410 1.140 ;
        RECT 5.660 0.600 5.920 1.140 ;
        RECT 6.170 0.780 6.430 1.140 ;
        RECT 6.680 0.600 6.940 1.140 ;
        RECT 7.190 0.780 7.450 1.140 ;
        RECT 7.700 0.600 7.960 1.140 ;
        RECT 8.210 0.780 8.470 1.140 ;
        RECT 8.720 0.600 8.980 1.140 ;
        RECT 9.230 0.780 9.490 1.140 ;
        RECT 9.740 0.600 10.000 1.140 ;
        RECT 10.250 0.780 10.510 1.140 ;
        RECT 10.760 0.600 11.020 1.140 ;
        RECT 11.270 0.780 11.530 1.140 ;
        RECT 11.780 0.600 12.040 1.140 ;
        RECT 5.660 0.440 12.040 0.600 ;
        RECT 12.290 0.600 12.550 1.140 ;
        RECT 12.800 0.780 13.060 1.140 ;
        RECT 13.310 0.600 13.570 1.140 ;
        RECT 13.820 0.780 14.080 1.140 ;
        RECT 14.330 0.600 14.590 1.140 ;
        RECT 14.840 0.780 15.100 1.140 ;
        RECT 15.350 0.600 15.610 1.140 ;
        RECT 15.860 0.780 16.120 1.140 ;
        RECT 16.370 0.600 16.630 1.140 ;
        RECT 16.880 0.780 17.140 1.140 ;
        RECT 17.390 0.600 17.650 1.140 ;
        RECT 17.900 0.780 18.160 1.140 ;
        RECT 18.410 0.600 18.670 1.140 ;
        RECT 12.290 0.440 18.670 0.600 ;
      LAYER Metal2 ;
        RECT 8.495 3.150 8.540 3.350 ;
        RECT 8.740 3.150 15.115 3.350 ;
        RECT 0.225 0.810 0.425 3.090 ;
        RECT 0.695 1.860 1.075 2.250 ;
        RECT 3.330 1.110 3.710 1.600 ;
        RECT 14.065 1.305 14.345 1.825 ;
        RECT 14.870 1.095 15.070 3.150 ;
        RECT 16.145 1.305 16.345 2.665 ;
        RECT 2.540 0.685 2.740 0.935 ;
        RECT 6.155 0.895 7.465 1.095 ;
        RECT 8.195 0.895 8.540 1.095 ;
        RECT 8.740 0.895 9.505 1.095 ;
        RECT 10.235 0.895 11.900 1.095 ;
        RECT 12.100 0.895 14.095 1.095 ;
        RECT 14.825 0.895 16.135 1.095 ;
        RECT 16.865 0.895 18.175 1.095 ;
        RECT 2.495 0.485 4.545 0.685 ;
        RECT 6.200 0.645 6.400 0.895 ;
        RECT 17.930 0.645 18.130 0.895 ;
      LAYER Metal3 ;
        RECT 10.895 2.420 16.390 2.620 ;
        RECT 8.975 1.580 14.350 1.780 ;
        RECT 2.495 0.690 18.175 0.890 ;
  END
END mcml_xor2_1
END LIBRARY

