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
    ANTENNAGATEAREA 0.400000 ;
    ANTENNADIFFAREA 0.136000 ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.780 4.420 2.660 ;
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
    ANTENNAGATEAREA 1.238900 ;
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
        RECT 0.590 2.370 0.850 2.730 ;
        RECT 1.100 2.370 1.360 3.560 ;
        RECT 4.190 2.370 4.450 3.560 ;
        RECT 5.210 2.730 5.470 3.230 ;
        RECT 4.700 2.370 5.470 2.730 ;
        RECT 6.090 2.370 6.350 3.560 ;
        RECT 6.970 2.370 7.230 3.230 ;
        RECT 7.850 2.370 8.110 3.560 ;
        RECT 8.730 2.370 8.990 3.230 ;
        RECT 9.610 2.370 9.870 3.560 ;
        RECT 10.490 2.370 10.750 3.230 ;
        RECT 11.000 2.370 11.260 3.560 ;
        RECT 16.380 2.370 16.640 3.560 ;
        RECT 0.120 1.510 0.420 1.560 ;
        RECT 0.845 1.510 1.105 2.160 ;
        RECT 1.335 1.950 1.635 2.170 ;
        RECT 3.620 2.160 3.920 2.170 ;
        RECT 5.210 2.160 5.470 2.370 ;
        RECT 5.930 2.160 6.230 2.170 ;
        RECT 14.270 2.160 14.570 2.170 ;
        RECT 3.620 2.000 4.855 2.160 ;
        RECT 5.210 2.000 10.410 2.160 ;
        RECT 11.340 2.000 16.300 2.160 ;
        RECT 17.350 2.120 17.610 3.560 ;
        RECT 3.620 1.950 3.920 2.000 ;
        RECT 5.930 1.950 6.230 2.000 ;
        RECT 14.270 1.950 14.570 2.000 ;
        RECT 0.120 1.350 1.105 1.510 ;
        RECT 1.355 1.350 1.615 1.950 ;
        RECT 27.060 1.740 27.320 2.580 ;
        RECT 28.030 2.370 28.290 3.560 ;
        RECT 28.540 2.370 28.800 2.730 ;
        RECT 29.050 2.370 29.310 3.230 ;
        RECT 29.930 2.370 30.190 3.230 ;
        RECT 30.810 2.370 31.070 3.230 ;
        RECT 31.690 2.370 31.950 3.230 ;
        RECT 32.570 2.370 32.830 3.230 ;
        RECT 33.080 2.370 33.340 3.560 ;
        RECT 33.960 2.370 34.220 3.230 ;
        RECT 34.840 2.370 35.100 3.560 ;
        RECT 35.720 2.370 35.980 3.230 ;
        RECT 36.600 2.370 36.860 3.560 ;
        RECT 37.480 2.730 37.740 3.230 ;
        RECT 37.480 2.370 38.250 2.730 ;
        RECT 38.500 2.370 38.760 3.560 ;
        RECT 39.010 2.370 39.270 2.730 ;
        RECT 39.520 2.370 39.780 3.560 ;
        RECT 40.030 2.370 40.290 3.560 ;
        RECT 45.410 2.370 45.670 3.560 ;
        RECT 50.790 2.370 51.050 3.560 ;
        RECT 51.320 2.370 51.580 3.560 ;
        RECT 51.830 2.370 52.090 3.030 ;
        RECT 52.340 2.370 52.600 3.560 ;
        RECT 57.720 2.370 57.980 3.560 ;
        RECT 58.230 2.370 58.490 3.560 ;
        RECT 58.740 2.370 59.000 2.730 ;
        RECT 27.810 2.160 28.110 2.170 ;
        RECT 28.730 2.160 29.030 2.170 ;
        RECT 32.190 2.160 32.490 2.170 ;
        RECT 37.480 2.160 37.740 2.370 ;
        RECT 38.225 2.160 38.525 2.170 ;
        RECT 39.245 2.160 39.545 2.170 ;
        RECT 56.010 2.160 56.310 2.170 ;
        RECT 58.010 2.160 58.310 2.170 ;
        RECT 27.810 2.000 28.545 2.160 ;
        RECT 28.730 2.000 30.730 2.160 ;
        RECT 31.150 2.000 32.490 2.160 ;
        RECT 33.420 2.000 37.740 2.160 ;
        RECT 38.095 2.000 38.655 2.160 ;
        RECT 39.115 2.000 39.675 2.160 ;
        RECT 40.370 2.000 57.640 2.160 ;
        RECT 58.010 2.000 58.745 2.160 ;
        RECT 27.810 1.950 28.110 2.000 ;
        RECT 28.730 1.950 29.030 2.000 ;
        RECT 32.190 1.950 32.490 2.000 ;
        RECT 38.225 1.950 38.525 2.000 ;
        RECT 39.245 1.950 39.545 2.000 ;
        RECT 56.010 1.950 56.310 2.000 ;
        RECT 58.010 1.950 58.310 2.000 ;
        RECT 2.865 1.680 3.165 1.730 ;
        RECT 2.375 1.520 3.655 1.680 ;
        RECT 26.590 1.580 27.320 1.740 ;
        RECT 31.670 1.680 31.970 1.730 ;
        RECT 45.065 1.680 45.365 1.730 ;
        RECT 2.865 1.510 3.165 1.520 ;
        RECT 8.200 1.510 8.500 1.560 ;
        RECT 10.215 1.510 10.515 1.560 ;
        RECT 0.120 1.340 0.420 1.350 ;
        RECT 0.590 0.780 0.850 1.140 ;
        RECT 1.100 0.220 1.360 1.140 ;
        RECT 1.610 0.780 1.870 1.140 ;
        RECT 2.120 0.220 2.380 1.310 ;
        RECT 2.630 0.780 2.890 1.310 ;
        RECT 3.140 0.220 3.400 1.310 ;
        RECT 3.650 0.600 3.910 1.310 ;
        RECT 4.190 1.250 5.870 1.410 ;
        RECT 6.800 1.350 9.900 1.510 ;
        RECT 10.215 1.350 11.515 1.510 ;
        RECT 12.440 1.410 12.740 1.460 ;
        RECT 4.190 1.070 4.450 1.250 ;
        RECT 4.160 0.780 4.480 1.070 ;
        RECT 5.070 0.600 5.330 1.040 ;
        RECT 5.920 0.780 6.240 1.070 ;
        RECT 3.650 0.440 5.330 0.600 ;
        RECT 6.460 0.220 6.720 1.140 ;
        RECT 7.340 0.780 7.600 1.350 ;
        RECT 8.200 1.340 8.500 1.350 ;
        RECT 8.220 0.220 8.480 1.140 ;
        RECT 9.100 0.780 9.360 1.350 ;
        RECT 10.215 1.340 10.515 1.350 ;
        RECT 12.360 1.250 16.340 1.410 ;
        RECT 12.440 1.240 12.740 1.250 ;
        RECT 9.980 0.220 10.240 1.140 ;
        RECT 10.490 0.600 10.750 1.140 ;
        RECT 11.000 0.780 11.260 1.140 ;
        RECT 11.510 1.040 11.770 1.140 ;
        RECT 11.990 1.040 12.310 1.070 ;
        RECT 11.510 0.780 12.310 1.040 ;
        RECT 11.510 0.600 11.770 0.780 ;
        RECT 10.490 0.440 11.770 0.600 ;
        RECT 12.900 0.220 13.160 1.040 ;
        RECT 13.750 0.780 14.070 1.070 ;
        RECT 14.660 0.220 14.920 1.040 ;
        RECT 15.510 0.780 15.830 1.070 ;
        RECT 16.420 0.220 16.680 1.040 ;
        RECT 17.080 0.740 17.340 1.200 ;
        RECT 26.590 0.740 26.850 1.580 ;
        RECT 27.590 1.520 43.730 1.680 ;
        RECT 44.065 1.520 46.875 1.680 ;
        RECT 27.250 0.600 27.510 1.310 ;
        RECT 28.630 0.780 28.890 1.520 ;
        RECT 31.670 1.510 31.970 1.520 ;
        RECT 30.010 0.600 30.270 1.310 ;
        RECT 31.390 0.780 31.650 1.310 ;
        RECT 32.770 0.600 33.030 1.310 ;
        RECT 34.150 0.780 34.410 1.520 ;
        RECT 35.530 0.600 35.790 1.310 ;
        RECT 36.910 0.780 37.170 1.310 ;
        RECT 38.290 0.600 38.550 1.310 ;
        RECT 39.670 0.780 39.930 1.520 ;
        RECT 45.065 1.510 45.365 1.520 ;
        RECT 48.630 1.510 48.930 1.560 ;
        RECT 51.300 1.510 51.600 1.560 ;
        RECT 58.640 1.510 58.940 1.560 ;
        RECT 47.635 1.350 48.930 1.510 ;
        RECT 49.330 1.410 49.630 1.460 ;
        RECT 48.630 1.340 48.930 1.350 ;
        RECT 41.050 0.600 41.310 1.310 ;
        RECT 42.430 0.780 42.690 1.310 ;
        RECT 43.810 0.600 44.070 1.310 ;
        RECT 27.250 0.440 44.070 0.600 ;
        RECT 44.320 0.220 44.580 1.310 ;
        RECT 44.830 0.780 45.090 1.310 ;
        RECT 45.340 0.220 45.600 1.310 ;
        RECT 45.850 0.780 46.110 1.310 ;
        RECT 46.360 0.220 46.620 1.310 ;
        RECT 46.870 0.780 47.130 1.310 ;
        RECT 49.250 1.250 49.710 1.410 ;
        RECT 50.555 1.350 54.385 1.510 ;
        RECT 55.230 1.410 59.260 1.510 ;
        RECT 55.230 1.350 59.720 1.410 ;
        RECT 51.300 1.340 51.600 1.350 ;
        RECT 58.640 1.340 59.720 1.350 ;
        RECT 58.850 1.250 59.720 1.340 ;
        RECT 49.330 1.240 49.630 1.250 ;
        RECT 47.380 0.600 47.640 1.140 ;
        RECT 47.890 0.780 48.150 1.140 ;
        RECT 48.400 1.040 48.660 1.140 ;
        RECT 48.400 0.780 49.170 1.040 ;
        RECT 48.400 0.600 48.660 0.780 ;
        RECT 47.380 0.440 48.660 0.600 ;
        RECT 49.790 0.220 50.050 1.040 ;
        RECT 50.300 0.600 50.560 1.140 ;
        RECT 50.810 0.780 51.070 1.140 ;
        RECT 51.320 0.600 51.580 1.140 ;
        RECT 51.830 0.780 52.090 1.140 ;
        RECT 52.340 0.600 52.600 1.140 ;
        RECT 52.850 0.780 53.110 1.140 ;
        RECT 53.360 0.600 53.620 1.140 ;
        RECT 53.870 0.780 54.130 1.140 ;
        RECT 54.380 0.600 54.640 1.140 ;
        RECT 50.300 0.440 54.640 0.600 ;
        RECT 54.890 0.220 55.150 1.140 ;
        RECT 55.770 0.780 56.030 1.140 ;
        RECT 56.650 0.220 56.910 1.140 ;
        RECT 57.530 0.780 57.790 1.140 ;
        RECT 58.410 0.220 58.670 1.140 ;
        RECT 58.920 0.220 59.180 1.040 ;
        RECT 59.770 0.780 60.090 1.070 ;
      LAYER Metal2 ;
        RECT 12.050 3.520 12.250 3.565 ;
        RECT 28.570 3.520 28.770 3.565 ;
        RECT 37.510 3.520 37.710 3.565 ;
        RECT 59.830 3.520 60.030 3.565 ;
        RECT 12.005 3.320 28.815 3.520 ;
        RECT 37.465 3.320 60.075 3.520 ;
        RECT 6.955 2.985 10.765 3.185 ;
        RECT 0.170 1.305 0.370 2.245 ;
        RECT 0.620 2.160 0.820 2.660 ;
        RECT 0.620 1.960 1.630 2.160 ;
        RECT 0.620 0.780 0.820 1.960 ;
        RECT 2.915 1.475 3.115 2.245 ;
        RECT 3.550 1.915 3.990 2.245 ;
        RECT 1.620 0.780 1.860 1.405 ;
        RECT 2.615 0.825 3.925 1.025 ;
        RECT 5.980 0.780 6.180 2.205 ;
        RECT 7.000 1.115 7.200 2.660 ;
        RECT 8.200 1.115 8.500 1.595 ;
        RECT 10.265 0.550 10.465 1.595 ;
        RECT 11.030 0.780 11.230 2.660 ;
        RECT 12.050 0.780 12.250 3.320 ;
        RECT 14.230 1.910 14.610 3.090 ;
        RECT 12.490 1.115 12.690 1.835 ;
        RECT 13.810 0.550 14.010 1.070 ;
        RECT 15.570 0.550 15.770 1.070 ;
        RECT 17.110 0.550 17.310 1.070 ;
        RECT 23.865 1.025 24.065 3.085 ;
        RECT 28.570 2.615 28.770 3.320 ;
        RECT 29.035 2.985 35.995 3.185 ;
        RECT 37.510 2.940 37.710 3.320 ;
        RECT 27.740 1.915 28.180 2.245 ;
        RECT 28.570 1.960 29.025 2.615 ;
        RECT 29.960 1.025 30.160 2.660 ;
        RECT 31.720 1.475 31.920 2.660 ;
        RECT 32.240 2.615 32.440 2.660 ;
        RECT 47.410 2.615 47.610 2.660 ;
        RECT 47.920 2.615 48.120 2.660 ;
        RECT 32.195 2.415 47.655 2.615 ;
        RECT 47.875 2.415 51.065 2.615 ;
        RECT 32.240 1.915 32.440 2.415 ;
        RECT 38.230 1.700 38.520 2.200 ;
        RECT 39.250 1.700 39.540 2.200 ;
        RECT 45.070 1.475 45.360 2.200 ;
        RECT 23.820 0.825 42.705 1.025 ;
        RECT 43.795 0.825 47.145 1.025 ;
        RECT 23.865 0.780 24.065 0.825 ;
        RECT 29.960 0.780 30.160 0.825 ;
        RECT 47.410 0.780 47.610 2.415 ;
        RECT 47.920 0.780 48.120 2.415 ;
        RECT 48.680 0.550 48.880 1.595 ;
        RECT 49.290 1.115 49.670 1.495 ;
        RECT 51.350 1.305 51.550 2.660 ;
        RECT 50.840 0.550 51.040 1.070 ;
        RECT 51.860 0.550 52.060 2.660 ;
        RECT 55.970 1.910 56.350 3.090 ;
        RECT 58.765 2.370 58.975 3.085 ;
        RECT 57.940 1.915 58.380 2.245 ;
        RECT 58.640 1.115 58.940 1.595 ;
        RECT 52.835 0.825 57.805 1.025 ;
        RECT 59.830 0.780 60.030 3.320 ;
        RECT 10.220 0.350 17.355 0.550 ;
        RECT 48.635 0.350 52.105 0.550 ;
        RECT 10.265 0.305 10.465 0.350 ;
        RECT 13.810 0.305 14.010 0.350 ;
        RECT 15.570 0.305 15.770 0.350 ;
        RECT 17.110 0.305 17.310 0.350 ;
        RECT 48.680 0.305 48.880 0.350 ;
        RECT 50.840 0.305 51.040 0.350 ;
        RECT 51.860 0.305 52.060 0.350 ;
  END
END mcml_bias_1
END LIBRARY

