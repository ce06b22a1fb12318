VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mcml_buf_1
  CLASS CORE ;
  FOREIGN mcml_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 1.300 1.060 2.100 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.260000 ;
    PORT
      LAYER Metal2 ;
        RECT 9.500 1.300 9.700 2.100 ;
    END
  END A_N
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.802000 ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 0.825 0.580 2.845 ;
    END
  END Y_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.802000 ;
    PORT
      LAYER Metal2 ;
        RECT 9.980 0.825 10.180 2.845 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.000 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.000 4.000 ;
    END
  END VDD
  PIN SLEEPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.130000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.000 11.895 2.200 ;
    END
  END SLEEPB
  PIN VRFP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 0.170000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.840 11.895 3.040 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 1.000000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 1.160 11.895 1.360 ;
    END
  END VRFN
  OBS
      LAYER Metal1 ;
        RECT 0.350 2.370 0.610 3.030 ;
        RECT 0.860 2.370 1.120 3.560 ;
        RECT 9.440 2.370 9.700 3.560 ;
        RECT 9.950 2.370 10.210 3.030 ;
        RECT 10.390 2.370 10.830 2.730 ;
        RECT 11.080 2.370 11.340 3.560 ;
        RECT 10.390 2.160 10.570 2.370 ;
        RECT 0.605 2.000 10.570 2.160 ;
        RECT 0.605 1.340 2.395 1.560 ;
        RECT 5.010 1.510 5.310 1.560 ;
        RECT 3.610 1.350 6.710 1.510 ;
        RECT 5.010 1.340 5.310 1.350 ;
        RECT 8.165 1.340 9.955 1.560 ;
        RECT 10.390 1.140 10.570 2.000 ;
        RECT 10.825 1.350 11.085 2.160 ;
        RECT 0.350 0.780 0.610 1.140 ;
        RECT 0.860 0.600 1.120 1.140 ;
        RECT 1.370 0.780 1.630 1.140 ;
        RECT 1.880 0.600 2.140 1.140 ;
        RECT 2.390 0.780 2.650 1.140 ;
        RECT 2.830 0.600 3.090 0.730 ;
        RECT 0.860 0.440 3.090 0.600 ;
        RECT 3.270 0.220 3.530 1.140 ;
        RECT 4.150 0.440 4.410 1.140 ;
        RECT 5.030 0.220 5.290 1.140 ;
        RECT 5.910 0.440 6.170 1.140 ;
        RECT 6.790 0.220 7.050 1.140 ;
        RECT 7.910 0.780 8.170 1.140 ;
        RECT 7.230 0.600 7.490 0.730 ;
        RECT 8.420 0.600 8.680 1.140 ;
        RECT 8.930 0.780 9.190 1.140 ;
        RECT 9.440 0.600 9.700 1.140 ;
        RECT 9.950 0.780 10.210 1.140 ;
        RECT 10.390 0.780 10.830 1.140 ;
        RECT 11.080 0.780 11.660 1.140 ;
        RECT 7.230 0.440 9.700 0.600 ;
      LAYER Metal2 ;
        RECT 10.765 1.860 11.145 2.250 ;
        RECT 4.970 1.110 5.350 1.600 ;
        RECT 2.420 1.025 2.620 1.070 ;
        RECT 0.580 0.825 2.620 1.025 ;
        RECT 0.380 0.780 0.580 0.825 ;
        RECT 2.420 0.780 2.620 0.825 ;
        RECT 7.940 1.025 8.140 1.070 ;
        RECT 7.940 0.825 9.980 1.025 ;
        RECT 7.940 0.780 8.140 0.825 ;
        RECT 9.980 0.780 10.180 0.825 ;
        RECT 11.415 0.810 11.615 3.090 ;
        RECT 2.860 0.685 3.060 0.730 ;
        RECT 7.260 0.685 7.460 0.730 ;
        RECT 2.860 0.485 7.460 0.685 ;
        RECT 2.860 0.440 3.060 0.485 ;
        RECT 7.260 0.440 7.460 0.485 ;
  END
END mcml_buf_1
END LIBRARY

