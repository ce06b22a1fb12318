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
        RECT 2.780 0.645 2.980 2.845 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.032000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 0.895 4.900 3.555 ;
    END
  END Y_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 1.305 2.500 2.105 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER Metal2 ;
        RECT 5.180 1.305 5.380 2.665 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 6.620 1.305 6.820 2.105 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 1.305 13.540 2.105 ;
    END
  END B_N
  OBS
      LAYER Metal1 ;
        RECT 0.500 2.370 0.760 3.560 ;
        RECT 1.010 2.370 1.450 2.730 ;
        RECT 2.240 2.370 2.500 3.560 ;
        RECT 2.750 2.370 3.010 3.030 ;
        RECT 4.160 2.370 4.420 3.560 ;
        RECT 4.670 2.370 4.930 3.030 ;
        RECT 1.270 2.160 1.450 2.370 ;
        RECT 0.755 1.350 1.015 2.160 ;
        RECT 1.270 2.000 4.675 2.160 ;
        RECT 1.270 1.140 1.450 2.000 ;
        RECT 2.250 1.510 2.550 1.560 ;
        RECT 5.130 1.510 5.430 1.560 ;
        RECT 6.570 1.510 6.870 1.560 ;
        RECT 10.000 1.510 10.300 1.560 ;
        RECT 13.290 1.510 13.590 1.560 ;
        RECT 15.840 1.510 16.140 1.560 ;
        RECT 16.860 1.510 17.160 1.560 ;
        RECT 1.885 1.350 3.675 1.510 ;
        RECT 3.925 1.350 5.715 1.510 ;
        RECT 5.965 1.350 7.755 1.510 ;
        RECT 8.600 1.350 11.700 1.510 ;
        RECT 12.545 1.350 14.335 1.510 ;
        RECT 14.585 1.350 16.375 1.510 ;
        RECT 16.625 1.350 18.415 1.510 ;
        RECT 2.250 1.340 2.550 1.350 ;
        RECT 5.130 1.340 5.430 1.350 ;
        RECT 6.570 1.340 6.870 1.350 ;
        RECT 10.000 1.340 10.300 1.350 ;
        RECT 13.290 1.340 13.590 1.350 ;
        RECT 15.840 1.340 16.140 1.350 ;
        RECT 16.860 1.340 17.160 1.350 ;
        RECT 0.180 0.780 0.760 1.140 ;
        RECT 1.010 0.780 1.450 1.140 ;
        RECT 1.630 0.600 1.890 1.140 ;
        RECT 2.140 0.780 2.400 1.140 ;
        RECT 2.650 0.600 2.910 1.140 ;
        RECT 3.160 0.780 3.420 1.140 ;
        RECT 3.670 0.600 3.930 1.140 ;
        RECT 4.180 0.780 4.440 1.140 ;
        RECT 4.690 0.600 4.950 1.140 ;
        RECT 5.200 0.780 5.460 1.140 ;
        RECT 5.710 0.600 5.970 1.140 ;
        RECT 6.220 0.780 6.480 1.140 ;
        RECT 6.730 0.600 6.990 1.140 ;
        RECT 7.240 0.780 7.500 1.140 ;
        RECT 7.750 0.600 8.010 1.140 ;
        RECT 1.630 0.440 8.010 0.600 ;
        RECT 8.260 0.220 8.520 1.140 ;
        RECT 9.140 0.440 9.400 1.140 ;
        RECT 10.020 0.220 10.280 1.140 ;
        RECT 10.900 0.440 11.160 1.140 ;
        RECT 11.780 0.220 12.040 1.140 ;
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
        RECT 0.225 0.810 0.425 3.090 ;
        RECT 0.695 1.860 1.075 2.250 ;
        RECT 9.960 1.110 10.340 1.600 ;
        RECT 15.890 1.305 16.090 2.665 ;
        RECT 16.870 1.305 17.150 1.825 ;
        RECT 17.420 1.095 17.620 3.555 ;
        RECT 2.125 0.895 2.780 1.095 ;
        RECT 2.980 0.895 3.435 1.095 ;
        RECT 4.165 0.895 4.700 1.095 ;
        RECT 4.900 0.895 5.475 1.095 ;
        RECT 6.205 0.895 9.415 1.095 ;
        RECT 10.885 0.895 14.095 1.095 ;
        RECT 14.825 0.895 16.135 1.095 ;
        RECT 16.865 0.895 18.175 1.095 ;
        RECT 9.125 0.485 11.175 0.685 ;
        RECT 15.380 0.645 15.580 0.895 ;
      LAYER Metal3 ;
        RECT 4.655 3.310 17.665 3.510 ;
        RECT 5.135 2.420 16.135 2.620 ;
        RECT 2.255 1.580 17.155 1.780 ;
        RECT 2.735 0.690 15.625 0.890 ;
  END
END mcml_xor2_1
END LIBRARY

