VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mcml_bias_1
  CLASS CORE ;
  FOREIGN mcml_bias_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNADIFFAREA 0.570000 ;
    PORT
      LAYER Metal2 ;
        RECT 3.260 0.780 3.460 2.660 ;
    END
  END IREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 60.480 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 60.480 4.000 ;
    END
  END VDD
  PIN SLEEPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.107600 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.000 60.375 2.200 ;
    END
  END SLEEPB
  PIN VRFP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 20.104000 ;
    ANTENNADIFFAREA 1.313800 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.840 60.375 3.040 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 3.400000 ;
    ANTENNADIFFAREA 1.650000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 1.160 60.375 1.360 ;
    END
  END VRFN
  OBS
      LAYER Metal1 ;
        RECT 0.590 2.370 0.850 3.560 ;
        RECT 1.100 2.370 1.360 2.730 ;
        RECT 2.720 2.370 2.980 3.230 ;
        RECT 3.230 2.370 3.490 3.230 ;
        RECT 3.740 2.370 4.000 3.230 ;
        RECT 4.250 2.370 4.510 3.560 ;
        RECT 5.270 2.730 5.530 3.230 ;
        RECT 4.760 2.370 5.530 2.730 ;
        RECT 6.150 2.370 6.410 3.560 ;
        RECT 7.030 2.370 7.290 3.230 ;
        RECT 7.910 2.370 8.170 3.560 ;
        RECT 8.790 2.370 9.050 3.230 ;
        RECT 9.670 2.370 9.930 3.560 ;
        RECT 10.550 2.370 10.810 3.230 ;
        RECT 11.060 2.370 11.320 3.560 ;
        RECT 16.440 2.370 16.700 3.560 ;
        RECT 1.600 2.160 1.900 2.170 ;
        RECT 4.485 2.160 4.785 2.170 ;
        RECT 5.270 2.160 5.530 2.370 ;
        RECT 5.990 2.160 6.290 2.170 ;
        RECT 14.330 2.160 14.630 2.170 ;
        RECT 0.270 1.510 0.570 1.560 ;
        RECT 0.845 1.510 1.105 2.160 ;
        RECT 1.600 2.000 3.745 2.160 ;
        RECT 4.355 2.000 4.915 2.160 ;
        RECT 5.270 2.000 10.470 2.160 ;
        RECT 11.400 2.000 16.360 2.160 ;
        RECT 17.410 2.120 17.670 3.560 ;
        RECT 1.600 1.950 1.900 2.000 ;
        RECT 2.210 1.510 2.470 2.000 ;
        RECT 4.485 1.950 4.785 2.000 ;
        RECT 5.990 1.950 6.290 2.000 ;
        RECT 14.330 1.950 14.630 2.000 ;
        RECT 27.120 1.740 27.380 2.580 ;
        RECT 28.090 2.370 28.350 3.560 ;
        RECT 28.600 2.370 28.860 2.730 ;
        RECT 29.110 2.370 29.370 3.230 ;
        RECT 29.990 2.370 30.250 3.230 ;
        RECT 30.870 2.370 31.130 3.230 ;
        RECT 31.750 2.370 32.010 3.230 ;
        RECT 32.630 2.370 32.890 3.230 ;
        RECT 33.140 2.370 33.400 3.560 ;
        RECT 34.020 2.370 34.280 3.230 ;
        RECT 34.900 2.370 35.160 3.560 ;
        RECT 35.780 2.370 36.040 3.230 ;
        RECT 36.660 2.370 36.920 3.560 ;
        RECT 37.540 2.730 37.800 3.230 ;
        RECT 37.540 2.370 38.310 2.730 ;
        RECT 38.560 2.370 38.820 3.560 ;
        RECT 39.070 2.370 39.330 2.730 ;
        RECT 39.580 2.370 39.840 3.560 ;
        RECT 40.090 2.370 40.350 3.560 ;
        RECT 45.470 2.370 45.730 3.560 ;
        RECT 50.850 2.370 51.110 3.560 ;
        RECT 51.380 2.370 51.640 3.560 ;
        RECT 51.890 2.370 52.150 3.030 ;
        RECT 52.400 2.370 52.660 3.560 ;
        RECT 57.780 2.370 58.040 3.560 ;
        RECT 58.290 2.370 58.550 3.560 ;
        RECT 58.800 2.370 59.060 2.730 ;
        RECT 27.870 2.160 28.170 2.170 ;
        RECT 28.790 2.160 29.090 2.170 ;
        RECT 32.250 2.160 32.550 2.170 ;
        RECT 37.540 2.160 37.800 2.370 ;
        RECT 38.285 2.160 38.585 2.170 ;
        RECT 39.305 2.160 39.605 2.170 ;
        RECT 56.070 2.160 56.370 2.170 ;
        RECT 58.070 2.160 58.370 2.170 ;
        RECT 27.870 2.000 28.605 2.160 ;
        RECT 28.790 2.000 30.790 2.160 ;
        RECT 31.210 2.000 32.550 2.160 ;
        RECT 33.480 2.000 37.800 2.160 ;
        RECT 38.155 2.000 38.715 2.160 ;
        RECT 39.175 2.000 39.735 2.160 ;
        RECT 40.430 2.000 57.700 2.160 ;
        RECT 58.070 2.000 58.805 2.160 ;
        RECT 27.870 1.950 28.170 2.000 ;
        RECT 28.790 1.950 29.090 2.000 ;
        RECT 32.250 1.950 32.550 2.000 ;
        RECT 38.285 1.950 38.585 2.000 ;
        RECT 39.305 1.950 39.605 2.000 ;
        RECT 56.070 1.950 56.370 2.000 ;
        RECT 58.070 1.950 58.370 2.000 ;
        RECT 26.650 1.580 27.380 1.740 ;
        RECT 31.730 1.680 32.030 1.730 ;
        RECT 45.125 1.680 45.425 1.730 ;
        RECT 3.640 1.510 3.940 1.560 ;
        RECT 8.260 1.510 8.560 1.560 ;
        RECT 10.275 1.510 10.575 1.560 ;
        RECT 0.270 1.350 1.105 1.510 ;
        RECT 1.955 1.350 2.725 1.510 ;
        RECT 2.975 1.350 3.940 1.510 ;
        RECT 0.270 1.340 0.570 1.350 ;
        RECT 3.640 1.340 3.940 1.350 ;
        RECT 4.250 1.250 5.930 1.410 ;
        RECT 6.860 1.350 9.960 1.510 ;
        RECT 10.275 1.350 11.575 1.510 ;
        RECT 12.500 1.410 12.800 1.460 ;
        RECT 0.590 0.220 0.850 1.140 ;
        RECT 1.100 0.780 1.360 1.140 ;
        RECT 1.700 0.780 1.960 1.140 ;
        RECT 2.210 0.220 2.470 1.140 ;
        RECT 2.720 0.600 2.980 1.140 ;
        RECT 3.230 0.780 3.490 1.140 ;
        RECT 3.740 1.040 4.000 1.140 ;
        RECT 4.250 1.040 4.510 1.250 ;
        RECT 3.740 0.780 4.510 1.040 ;
        RECT 3.740 0.600 4.000 0.780 ;
        RECT 2.720 0.440 4.000 0.600 ;
        RECT 5.130 0.220 5.390 1.040 ;
        RECT 5.980 0.780 6.300 1.070 ;
        RECT 6.520 0.220 6.780 1.140 ;
        RECT 7.400 0.780 7.660 1.350 ;
        RECT 8.260 1.340 8.560 1.350 ;
        RECT 8.280 0.220 8.540 1.140 ;
        RECT 9.160 0.780 9.420 1.350 ;
        RECT 10.275 1.340 10.575 1.350 ;
        RECT 12.420 1.250 16.400 1.410 ;
        RECT 12.500 1.240 12.800 1.250 ;
        RECT 10.040 0.220 10.300 1.140 ;
        RECT 10.550 0.600 10.810 1.140 ;
        RECT 11.060 0.780 11.320 1.140 ;
        RECT 11.570 1.040 11.830 1.140 ;
        RECT 12.050 1.040 12.370 1.070 ;
        RECT 11.570 0.780 12.370 1.040 ;
        RECT 11.570 0.600 11.830 0.780 ;
        RECT 10.550 0.440 11.830 0.600 ;
        RECT 12.960 0.220 13.220 1.040 ;
        RECT 13.810 0.780 14.130 1.070 ;
        RECT 14.720 0.220 14.980 1.040 ;
        RECT 15.570 0.780 15.890 1.070 ;
        RECT 16.480 0.220 16.740 1.040 ;
        RECT 17.140 0.740 17.400 1.200 ;
        RECT 26.650 0.740 26.910 1.580 ;
        RECT 27.650 1.520 43.790 1.680 ;
        RECT 44.125 1.520 46.935 1.680 ;
        RECT 27.310 0.600 27.570 1.310 ;
        RECT 28.690 0.780 28.950 1.520 ;
        RECT 31.730 1.510 32.030 1.520 ;
        RECT 30.070 0.600 30.330 1.310 ;
        RECT 31.450 0.780 31.710 1.310 ;
        RECT 32.830 0.600 33.090 1.310 ;
        RECT 34.210 0.780 34.470 1.520 ;
        RECT 35.590 0.600 35.850 1.310 ;
        RECT 36.970 0.780 37.230 1.310 ;
        RECT 38.350 0.600 38.610 1.310 ;
        RECT 39.730 0.780 39.990 1.520 ;
        RECT 45.125 1.510 45.425 1.520 ;
        RECT 48.690 1.510 48.990 1.560 ;
        RECT 51.360 1.510 51.660 1.560 ;
        RECT 58.700 1.510 59.000 1.560 ;
        RECT 47.695 1.350 48.990 1.510 ;
        RECT 49.390 1.410 49.690 1.460 ;
        RECT 48.690 1.340 48.990 1.350 ;
        RECT 41.110 0.600 41.370 1.310 ;
        RECT 42.490 0.780 42.750 1.310 ;
        RECT 43.870 0.600 44.130 1.310 ;
        RECT 27.310 0.440 44.130 0.600 ;
        RECT 44.380 0.220 44.640 1.310 ;
        RECT 44.890 0.780 45.150 1.310 ;
        RECT 45.400 0.220 45.660 1.310 ;
        RECT 45.910 0.780 46.170 1.310 ;
        RECT 46.420 0.220 46.680 1.310 ;
        RECT 46.930 0.780 47.190 1.310 ;
        RECT 49.310 1.250 49.770 1.410 ;
        RECT 50.615 1.350 54.445 1.510 ;
        RECT 55.290 1.410 59.320 1.510 ;
        RECT 55.290 1.350 59.780 1.410 ;
        RECT 51.360 1.340 51.660 1.350 ;
        RECT 58.700 1.340 59.780 1.350 ;
        RECT 58.910 1.250 59.780 1.340 ;
        RECT 49.390 1.240 49.690 1.250 ;
        RECT 47.440 0.600 47.700 1.140 ;
        RECT 47.950 0.780 48.210 1.140 ;
        RECT 48.460 1.040 48.720 1.140 ;
        RECT 48.460 0.780 49.230 1.040 ;
        RECT 48.460 0.600 48.720 0.780 ;
        RECT 47.440 0.440 48.720 0.600 ;
        RECT 49.850 0.220 50.110 1.040 ;
        RECT 50.360 0.600 50.620 1.140 ;
        RECT 50.870 0.780 51.130 1.140 ;
        RECT 51.380 0.600 51.640 1.140 ;
        RECT 51.890 0.780 52.150 1.140 ;
        RECT 52.400 0.600 52.660 1.140 ;
        RECT 52.910 0.780 53.170 1.140 ;
        RECT 53.420 0.600 53.680 1.140 ;
        RECT 53.930 0.780 54.190 1.140 ;
        RECT 54.440 0.600 54.700 1.140 ;
        RECT 50.360 0.440 54.700 0.600 ;
        RECT 54.950 0.220 55.210 1.140 ;
        RECT 55.830 0.780 56.090 1.140 ;
        RECT 56.710 0.220 56.970 1.140 ;
        RECT 57.590 0.780 57.850 1.140 ;
        RECT 58.470 0.220 58.730 1.140 ;
        RECT 58.980 0.220 59.240 1.040 ;
        RECT 59.830 0.780 60.150 1.070 ;
      LAYER Metal2 ;
        RECT 12.110 3.520 12.310 3.565 ;
        RECT 28.630 3.520 28.830 3.565 ;
        RECT 37.570 3.520 37.770 3.565 ;
        RECT 59.890 3.520 60.090 3.565 ;
        RECT 12.065 3.320 28.875 3.520 ;
        RECT 37.525 3.320 60.135 3.520 ;
        RECT 2.750 3.185 2.950 3.230 ;
        RECT 2.705 2.985 4.015 3.185 ;
        RECT 7.015 2.985 10.825 3.185 ;
        RECT 0.320 1.305 0.520 2.245 ;
        RECT 1.130 2.160 1.330 2.660 ;
        RECT 1.085 1.960 1.895 2.160 ;
        RECT 1.130 0.780 1.330 1.960 ;
        RECT 1.710 0.780 1.950 1.405 ;
        RECT 2.750 0.780 2.950 2.985 ;
        RECT 3.690 1.305 3.890 2.245 ;
        RECT 4.415 1.915 4.855 2.245 ;
        RECT 6.040 0.780 6.240 2.205 ;
        RECT 7.060 1.115 7.260 2.660 ;
        RECT 8.260 1.115 8.560 1.595 ;
        RECT 10.325 0.550 10.525 1.595 ;
        RECT 11.090 0.780 11.290 2.660 ;
        RECT 12.110 0.780 12.310 3.320 ;
        RECT 14.290 1.910 14.670 3.090 ;
        RECT 12.550 1.115 12.750 1.835 ;
        RECT 13.870 0.550 14.070 1.070 ;
        RECT 15.630 0.550 15.830 1.070 ;
        RECT 17.170 0.550 17.370 1.070 ;
        RECT 23.925 1.025 24.125 3.085 ;
        RECT 28.630 2.615 28.830 3.320 ;
        RECT 29.095 2.985 36.055 3.185 ;
        RECT 37.570 2.940 37.770 3.320 ;
        RECT 27.800 1.915 28.240 2.245 ;
        RECT 28.630 1.960 29.085 2.615 ;
        RECT 30.020 1.025 30.220 2.660 ;
        RECT 31.780 1.475 31.980 2.660 ;
        RECT 32.300 2.615 32.500 2.660 ;
        RECT 47.470 2.615 47.670 2.660 ;
        RECT 47.980 2.615 48.180 2.660 ;
        RECT 32.255 2.415 47.715 2.615 ;
        RECT 47.935 2.415 51.125 2.615 ;
        RECT 32.300 1.915 32.500 2.415 ;
        RECT 38.290 1.700 38.580 2.200 ;
        RECT 39.310 1.700 39.600 2.200 ;
        RECT 45.130 1.475 45.420 2.200 ;
        RECT 23.880 0.825 42.765 1.025 ;
        RECT 43.855 0.825 47.205 1.025 ;
        RECT 23.925 0.780 24.125 0.825 ;
        RECT 30.020 0.780 30.220 0.825 ;
        RECT 47.470 0.780 47.670 2.415 ;
        RECT 47.980 0.780 48.180 2.415 ;
        RECT 48.740 0.550 48.940 1.595 ;
        RECT 49.350 1.115 49.730 1.495 ;
        RECT 51.410 1.305 51.610 2.660 ;
        RECT 50.900 0.550 51.100 1.070 ;
        RECT 51.920 0.550 52.120 2.660 ;
        RECT 56.030 1.910 56.410 3.090 ;
        RECT 58.825 2.370 59.035 3.085 ;
        RECT 58.000 1.915 58.440 2.245 ;
        RECT 58.700 1.115 59.000 1.595 ;
        RECT 52.895 0.825 57.865 1.025 ;
        RECT 59.890 0.780 60.090 3.320 ;
        RECT 10.280 0.350 17.415 0.550 ;
        RECT 48.695 0.350 52.165 0.550 ;
        RECT 10.325 0.305 10.525 0.350 ;
        RECT 13.870 0.305 14.070 0.350 ;
        RECT 15.630 0.305 15.830 0.350 ;
        RECT 17.170 0.305 17.370 0.350 ;
        RECT 48.740 0.305 48.940 0.350 ;
        RECT 50.900 0.305 51.100 0.350 ;
        RECT 51.920 0.305 52.120 0.350 ;
  END
END mcml_bias_1
END LIBRARY

