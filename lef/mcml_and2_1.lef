VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mcml_and2_1
  CLASS CORE ;
  FOREIGN mcml_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.280 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.280 4.000 ;
    END
  END VDD
  PIN SLEEPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.130000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.000 17.175 2.200 ;
    END
  END SLEEPB
  PIN VRFP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 0.170000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.840 17.175 3.040 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 1.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 1.160 17.175 1.360 ;
    END
  END VRFN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.032000 ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 0.895 5.860 2.845 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.652000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.780 0.895 2.980 2.845 ;
    END
  END Y_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 1.305 2.500 2.105 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 1.305 4.900 2.105 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 11.900 1.305 12.100 2.105 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 9.500 1.305 9.700 2.105 ;
    END
  END B_N
  OBS
      LAYER Metal1 ;
        RECT 0.500 2.370 0.760 3.560 ;
        RECT 1.010 2.370 1.450 2.730 ;
        RECT 2.240 2.370 2.500 3.560 ;
        RECT 2.750 2.370 3.010 3.030 ;
        RECT 5.120 2.370 5.380 3.560 ;
        RECT 5.630 2.370 5.890 3.030 ;
        RECT 1.270 2.160 1.450 2.370 ;
        RECT 0.755 1.350 1.015 2.160 ;
        RECT 1.270 2.000 5.635 2.160 ;
        RECT 1.270 1.140 1.450 2.000 ;
        RECT 2.250 1.510 2.550 1.560 ;
        RECT 4.650 1.510 4.950 1.560 ;
        RECT 7.545 1.510 7.705 3.560 ;
        RECT 9.450 1.510 9.750 1.560 ;
        RECT 11.850 1.510 12.150 1.560 ;
        RECT 15.470 1.510 15.770 1.560 ;
        RECT 1.885 1.350 3.675 1.510 ;
        RECT 3.925 1.350 5.715 1.510 ;
        RECT 6.475 1.350 8.265 1.510 ;
        RECT 8.515 1.350 10.305 1.510 ;
        RECT 11.065 1.350 12.855 1.510 ;
        RECT 13.190 1.350 16.290 1.510 ;
        RECT 2.250 1.340 2.550 1.350 ;
        RECT 4.650 1.340 4.950 1.350 ;
        RECT 9.450 1.340 9.750 1.350 ;
        RECT 11.850 1.340 12.150 1.350 ;
        RECT 15.470 1.340 15.770 1.350 ;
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
        RECT 1.630 0.440 5.970 0.600 ;
        RECT 6.220 0.600 6.480 1.140 ;
        RECT 6.730 0.780 6.990 1.140 ;
        RECT 7.240 0.600 7.500 1.140 ;
        RECT 7.750 0.780 8.010 1.140 ;
        RECT 8.260 0.600 8.520 1.140 ;
        RECT 8.770 0.780 9.030 1.140 ;
        RECT 9.280 0.600 9.540 1.140 ;
        RECT 9.790 0.780 10.050 1.140 ;
        RECT 10.300 0.600 10.560 1.140 ;
        RECT 10.810 0.780 11.070 1.140 ;
        RECT 6.220 0.440 10.560 0.600 ;
        RECT 11.320 0.600 11.580 1.140 ;
        RECT 11.830 0.780 12.090 1.140 ;
        RECT 12.340 0.600 12.600 1.140 ;
        RECT 11.320 0.440 12.600 0.600 ;
        RECT 12.850 0.440 13.110 1.140 ;
        RECT 13.730 0.220 13.990 1.140 ;
        RECT 14.610 0.440 14.870 1.140 ;
        RECT 15.490 0.220 15.750 1.140 ;
        RECT 16.370 0.440 16.630 1.140 ;
      LAYER Metal2 ;
        RECT 0.225 0.810 0.425 3.090 ;
        RECT 0.695 1.860 1.075 2.250 ;
        RECT 15.430 1.110 15.810 1.600 ;
        RECT 2.125 0.895 2.780 1.095 ;
        RECT 2.980 0.895 3.435 1.095 ;
        RECT 4.165 0.895 5.660 1.095 ;
        RECT 5.860 0.895 8.025 1.095 ;
        RECT 8.755 0.895 13.125 1.095 ;
        RECT 5.695 0.485 11.595 0.685 ;
        RECT 12.835 0.485 16.645 0.685 ;
  END
END mcml_and2_1
END LIBRARY

