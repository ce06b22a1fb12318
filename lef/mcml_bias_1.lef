VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mcml_bias_1
  CLASS CORE ;
  FOREIGN mcml_bias_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 63.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 1.340000 ;
    ANTENNADIFFAREA 0.227800 ;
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
        RECT 0.000 -0.220 63.360 0.220 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 63.360 4.000 ;
    END
  END VDD
  PIN SLEEPB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.238900 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.000 63.255 2.200 ;
    END
  END SLEEPB
  PIN VRFP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 20.104000 ;
    ANTENNADIFFAREA 1.313800 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 2.840 63.255 3.040 ;
    END
  END VRFP
  PIN VRFN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 3.400000 ;
    ANTENNADIFFAREA 1.650000 ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 1.160 63.255 1.360 ;
    END
  END VRFN
  OBS
      LAYER Metal1 ;
        RECT 0.590 2.370 0.850 2.730 ;
        RECT 1.100 2.370 1.360 3.560 ;
        RECT 4.190 2.370 4.450 3.560 ;
        RECT 6.100 2.730 6.360 3.230 ;
        RECT 4.700 2.370 6.360 2.730 ;
        RECT 6.980 2.370 7.240 3.560 ;
        RECT 7.860 2.370 8.120 3.230 ;
        RECT 8.740 2.370 9.000 3.560 ;
        RECT 9.620 2.370 9.880 3.230 ;
        RECT 10.500 2.370 10.760 3.560 ;
        RECT 11.380 2.370 11.640 3.230 ;
        RECT 12.370 2.370 12.630 3.560 ;
        RECT 17.750 2.370 18.010 3.560 ;
        RECT 0.120 1.510 0.420 1.560 ;
        RECT 0.845 1.510 1.105 2.160 ;
        RECT 1.335 1.950 1.635 2.170 ;
        RECT 3.620 2.160 3.920 2.170 ;
        RECT 6.100 2.160 6.360 2.370 ;
        RECT 6.930 2.160 7.230 2.170 ;
        RECT 15.640 2.160 15.940 2.170 ;
        RECT 3.620 2.000 4.855 2.160 ;
        RECT 6.100 2.000 11.300 2.160 ;
        RECT 12.710 2.000 17.670 2.160 ;
        RECT 18.720 2.120 18.980 3.560 ;
        RECT 3.620 1.950 3.920 2.000 ;
        RECT 6.930 1.950 7.230 2.000 ;
        RECT 15.640 1.950 15.940 2.000 ;
        RECT 0.120 1.350 1.105 1.510 ;
        RECT 1.355 1.350 1.615 1.950 ;
        RECT 28.430 1.740 28.690 2.580 ;
        RECT 29.400 2.370 29.660 3.560 ;
        RECT 29.910 2.370 30.170 2.730 ;
        RECT 30.420 2.370 30.680 3.230 ;
        RECT 31.300 2.370 31.560 3.230 ;
        RECT 32.180 2.370 32.440 3.230 ;
        RECT 33.060 2.370 33.320 3.230 ;
        RECT 33.940 2.370 34.200 3.230 ;
        RECT 34.450 2.370 34.710 3.560 ;
        RECT 35.330 2.370 35.590 3.230 ;
        RECT 36.210 2.370 36.470 3.560 ;
        RECT 37.090 2.370 37.350 3.230 ;
        RECT 37.970 2.370 38.230 3.560 ;
        RECT 38.850 2.730 39.110 3.230 ;
        RECT 38.850 2.370 39.620 2.730 ;
        RECT 39.870 2.370 40.130 3.560 ;
        RECT 40.380 2.370 40.640 2.730 ;
        RECT 40.890 2.370 41.150 3.560 ;
        RECT 41.400 2.370 41.660 3.560 ;
        RECT 46.780 2.370 47.040 3.560 ;
        RECT 52.160 2.370 52.420 3.560 ;
        RECT 53.800 2.370 54.060 3.560 ;
        RECT 54.310 2.370 54.570 3.030 ;
        RECT 54.820 2.370 55.080 3.560 ;
        RECT 60.200 2.370 60.460 3.560 ;
        RECT 60.710 2.370 60.970 3.560 ;
        RECT 61.220 2.370 61.480 2.730 ;
        RECT 29.180 2.160 29.480 2.170 ;
        RECT 30.100 2.160 30.400 2.170 ;
        RECT 33.560 2.160 33.860 2.170 ;
        RECT 38.850 2.160 39.110 2.370 ;
        RECT 39.595 2.160 39.895 2.170 ;
        RECT 40.615 2.160 40.915 2.170 ;
        RECT 58.490 2.160 58.790 2.170 ;
        RECT 60.490 2.160 60.790 2.170 ;
        RECT 29.180 2.000 29.915 2.160 ;
        RECT 30.100 2.000 32.100 2.160 ;
        RECT 32.520 2.000 33.860 2.160 ;
        RECT 34.790 2.000 39.110 2.160 ;
        RECT 39.465 2.000 40.025 2.160 ;
        RECT 40.485 2.000 41.045 2.160 ;
        RECT 41.740 2.000 60.120 2.160 ;
        RECT 60.490 2.000 61.225 2.160 ;
        RECT 29.180 1.950 29.480 2.000 ;
        RECT 30.100 1.950 30.400 2.000 ;
        RECT 33.560 1.950 33.860 2.000 ;
        RECT 39.595 1.950 39.895 2.000 ;
        RECT 40.615 1.950 40.915 2.000 ;
        RECT 58.490 1.950 58.790 2.000 ;
        RECT 60.490 1.950 60.790 2.000 ;
        RECT 2.865 1.680 3.165 1.730 ;
        RECT 11.215 1.680 11.515 1.730 ;
        RECT 2.375 1.520 3.655 1.680 ;
        RECT 4.190 1.520 6.870 1.680 ;
        RECT 2.865 1.510 3.165 1.520 ;
        RECT 0.120 1.340 0.420 1.350 ;
        RECT 0.590 0.780 0.850 1.140 ;
        RECT 1.100 0.220 1.360 1.140 ;
        RECT 1.610 0.780 1.870 1.140 ;
        RECT 2.120 0.220 2.380 1.310 ;
        RECT 2.630 0.780 2.890 1.310 ;
        RECT 3.140 0.220 3.400 1.310 ;
        RECT 3.650 0.600 3.910 1.310 ;
        RECT 4.190 0.780 4.450 1.520 ;
        RECT 9.200 1.510 9.500 1.560 ;
        RECT 11.215 1.520 13.170 1.680 ;
        RECT 28.330 1.580 28.690 1.740 ;
        RECT 33.040 1.680 33.340 1.730 ;
        RECT 46.805 1.680 47.105 1.730 ;
        RECT 51.110 1.680 51.410 1.730 ;
        RECT 11.215 1.510 11.515 1.520 ;
        RECT 7.800 1.350 10.900 1.510 ;
        RECT 14.180 1.410 14.480 1.460 ;
        RECT 5.570 0.600 5.830 1.310 ;
        RECT 6.950 0.780 7.210 1.310 ;
        RECT 3.650 0.440 5.830 0.600 ;
        RECT 7.460 0.220 7.720 1.140 ;
        RECT 8.340 0.780 8.600 1.350 ;
        RECT 9.200 1.340 9.500 1.350 ;
        RECT 9.220 0.220 9.480 1.140 ;
        RECT 10.100 0.780 10.360 1.350 ;
        RECT 10.980 0.220 11.240 1.140 ;
        RECT 11.490 0.600 11.750 1.310 ;
        RECT 12.370 0.780 12.630 1.310 ;
        RECT 13.250 1.040 13.510 1.310 ;
        RECT 14.100 1.250 18.080 1.410 ;
        RECT 14.180 1.240 14.480 1.250 ;
        RECT 13.730 1.040 14.050 1.070 ;
        RECT 13.250 0.780 14.050 1.040 ;
        RECT 13.250 0.600 13.510 0.780 ;
        RECT 11.490 0.440 13.510 0.600 ;
        RECT 14.640 0.220 14.900 1.040 ;
        RECT 15.490 0.780 15.810 1.070 ;
        RECT 16.400 0.220 16.660 1.040 ;
        RECT 17.250 0.780 17.570 1.070 ;
        RECT 18.160 0.220 18.420 1.040 ;
        RECT 18.820 0.740 19.080 1.200 ;
        RECT 28.330 0.740 28.590 1.580 ;
        RECT 29.330 1.520 45.470 1.680 ;
        RECT 45.805 1.520 48.615 1.680 ;
        RECT 49.460 1.520 51.410 1.680 ;
        RECT 28.990 0.600 29.250 1.310 ;
        RECT 30.370 0.780 30.630 1.520 ;
        RECT 33.040 1.510 33.340 1.520 ;
        RECT 31.750 0.600 32.010 1.310 ;
        RECT 33.130 0.780 33.390 1.310 ;
        RECT 34.510 0.600 34.770 1.310 ;
        RECT 35.890 0.780 36.150 1.520 ;
        RECT 37.270 0.600 37.530 1.310 ;
        RECT 38.650 0.780 38.910 1.310 ;
        RECT 40.030 0.600 40.290 1.310 ;
        RECT 41.410 0.780 41.670 1.520 ;
        RECT 46.805 1.510 47.105 1.520 ;
        RECT 51.110 1.510 51.410 1.520 ;
        RECT 53.780 1.510 54.080 1.560 ;
        RECT 61.120 1.510 61.420 1.560 ;
        RECT 51.810 1.410 52.110 1.460 ;
        RECT 42.790 0.600 43.050 1.310 ;
        RECT 44.170 0.780 44.430 1.310 ;
        RECT 45.550 0.600 45.810 1.310 ;
        RECT 28.990 0.440 45.810 0.600 ;
        RECT 46.060 0.220 46.320 1.310 ;
        RECT 46.570 0.780 46.830 1.310 ;
        RECT 47.080 0.220 47.340 1.310 ;
        RECT 47.590 0.780 47.850 1.310 ;
        RECT 48.100 0.220 48.360 1.310 ;
        RECT 48.610 0.780 48.870 1.310 ;
        RECT 49.120 0.600 49.380 1.310 ;
        RECT 50.000 0.780 50.260 1.310 ;
        RECT 50.880 1.040 51.140 1.310 ;
        RECT 51.730 1.250 52.190 1.410 ;
        RECT 53.035 1.350 56.865 1.510 ;
        RECT 57.710 1.410 61.740 1.510 ;
        RECT 57.710 1.350 62.200 1.410 ;
        RECT 53.780 1.340 54.080 1.350 ;
        RECT 61.120 1.340 62.200 1.350 ;
        RECT 61.330 1.250 62.200 1.340 ;
        RECT 51.810 1.240 52.110 1.250 ;
        RECT 50.880 0.780 51.650 1.040 ;
        RECT 50.880 0.600 51.140 0.780 ;
        RECT 49.120 0.440 51.140 0.600 ;
        RECT 52.270 0.220 52.530 1.040 ;
        RECT 52.780 0.600 53.040 1.140 ;
        RECT 53.290 0.780 53.550 1.140 ;
        RECT 53.800 0.600 54.060 1.140 ;
        RECT 54.310 0.780 54.570 1.140 ;
        RECT 54.820 0.600 55.080 1.140 ;
        RECT 55.330 0.780 55.590 1.140 ;
        RECT 55.840 0.600 56.100 1.140 ;
        RECT 56.350 0.780 56.610 1.140 ;
        RECT 56.860 0.600 57.120 1.140 ;
        RECT 52.780 0.440 57.120 0.600 ;
        RECT 57.370 0.220 57.630 1.140 ;
        RECT 58.250 0.780 58.510 1.140 ;
        RECT 59.130 0.220 59.390 1.140 ;
        RECT 60.010 0.780 60.270 1.140 ;
        RECT 60.890 0.220 61.150 1.140 ;
        RECT 61.400 0.220 61.660 1.040 ;
        RECT 62.250 0.780 62.570 1.070 ;
      LAYER Metal2 ;
        RECT 13.790 3.520 13.990 3.565 ;
        RECT 29.940 3.520 30.140 3.565 ;
        RECT 38.880 3.520 39.080 3.565 ;
        RECT 62.310 3.520 62.510 3.565 ;
        RECT 13.745 3.320 30.185 3.520 ;
        RECT 38.835 3.320 62.555 3.520 ;
        RECT 7.845 2.985 11.655 3.185 ;
        RECT 0.170 1.305 0.370 2.245 ;
        RECT 0.620 2.160 0.820 2.660 ;
        RECT 0.620 1.960 1.630 2.160 ;
        RECT 0.620 0.780 0.820 1.960 ;
        RECT 2.915 1.475 3.115 2.245 ;
        RECT 3.550 1.915 3.990 2.245 ;
        RECT 1.620 0.780 1.860 1.405 ;
        RECT 2.615 0.825 3.925 1.025 ;
        RECT 6.980 0.780 7.180 2.205 ;
        RECT 7.890 1.115 8.090 2.660 ;
        RECT 9.200 1.115 9.500 1.595 ;
        RECT 11.265 0.550 11.465 1.765 ;
        RECT 12.400 0.780 12.600 2.660 ;
        RECT 13.790 0.780 13.990 3.320 ;
        RECT 15.600 1.910 15.980 3.090 ;
        RECT 14.230 1.115 14.430 1.835 ;
        RECT 15.550 0.550 15.750 1.070 ;
        RECT 17.310 0.550 17.510 1.070 ;
        RECT 18.850 0.550 19.050 1.070 ;
        RECT 25.605 1.025 25.805 3.085 ;
        RECT 29.940 2.615 30.140 3.320 ;
        RECT 30.405 2.985 37.365 3.185 ;
        RECT 38.880 2.940 39.080 3.320 ;
        RECT 29.110 1.915 29.550 2.245 ;
        RECT 29.940 1.960 30.395 2.615 ;
        RECT 31.330 1.025 31.530 2.660 ;
        RECT 33.090 1.475 33.290 2.660 ;
        RECT 33.610 2.615 33.810 2.660 ;
        RECT 49.150 2.615 49.350 2.660 ;
        RECT 50.030 2.615 50.230 2.660 ;
        RECT 33.565 2.415 49.395 2.615 ;
        RECT 49.985 2.415 52.435 2.615 ;
        RECT 33.610 1.915 33.810 2.415 ;
        RECT 39.600 1.700 39.890 2.200 ;
        RECT 40.620 1.700 40.910 2.200 ;
        RECT 46.810 1.475 47.100 2.200 ;
        RECT 25.560 0.825 44.445 1.025 ;
        RECT 45.535 0.825 48.885 1.025 ;
        RECT 25.605 0.780 25.805 0.825 ;
        RECT 31.330 0.780 31.530 0.825 ;
        RECT 49.150 0.780 49.350 2.415 ;
        RECT 50.030 0.780 50.230 2.415 ;
        RECT 51.160 0.550 51.360 1.765 ;
        RECT 51.770 1.115 52.150 1.495 ;
        RECT 53.830 1.305 54.030 2.660 ;
        RECT 53.320 0.550 53.520 1.070 ;
        RECT 54.340 0.550 54.540 2.660 ;
        RECT 58.450 1.910 58.830 3.090 ;
        RECT 61.245 2.370 61.455 3.085 ;
        RECT 60.420 1.915 60.860 2.245 ;
        RECT 61.120 1.115 61.420 1.595 ;
        RECT 55.315 0.825 60.285 1.025 ;
        RECT 62.310 0.780 62.510 3.320 ;
        RECT 11.220 0.350 19.095 0.550 ;
        RECT 51.115 0.350 54.585 0.550 ;
        RECT 11.265 0.305 11.465 0.350 ;
        RECT 15.550 0.305 15.750 0.350 ;
        RECT 17.310 0.305 17.510 0.350 ;
        RECT 18.850 0.305 19.050 0.350 ;
        RECT 51.160 0.305 51.360 0.350 ;
        RECT 53.320 0.305 53.520 0.350 ;
        RECT 54.340 0.305 54.540 0.350 ;
  END
END mcml_bias_1
END LIBRARY

