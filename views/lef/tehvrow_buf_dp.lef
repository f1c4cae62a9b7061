VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_buf_dp
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_buf_dp 0 0 ;
  SIZE 51.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.590 1.995 2.390 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.370 0.440 28.530 1.350 ;
        RECT 28.370 1.350 49.950 2.230 ;
        RECT 28.370 2.230 28.530 4.600 ;
        RECT 30.030 0.440 30.190 1.350 ;
        RECT 30.030 2.230 30.190 4.600 ;
        RECT 31.690 0.440 31.850 1.350 ;
        RECT 31.690 2.230 31.850 4.600 ;
        RECT 33.350 0.440 33.510 1.350 ;
        RECT 33.350 2.230 33.510 4.600 ;
        RECT 35.010 0.440 35.170 1.350 ;
        RECT 35.010 2.230 35.170 4.600 ;
        RECT 36.670 0.440 36.830 1.350 ;
        RECT 36.670 2.230 36.830 4.600 ;
        RECT 38.330 0.440 38.490 1.350 ;
        RECT 38.330 2.230 38.490 4.600 ;
        RECT 39.990 0.440 40.150 1.350 ;
        RECT 39.990 2.230 40.150 4.600 ;
        RECT 41.650 0.440 41.810 1.350 ;
        RECT 41.650 2.230 41.810 4.600 ;
        RECT 43.310 0.440 43.470 1.350 ;
        RECT 43.310 2.230 43.470 4.600 ;
        RECT 44.970 0.440 45.130 1.350 ;
        RECT 44.970 2.230 45.130 4.600 ;
        RECT 46.630 0.440 46.790 1.350 ;
        RECT 46.630 2.230 46.790 4.600 ;
        RECT 48.290 0.440 48.450 1.350 ;
        RECT 48.290 2.230 48.450 4.600 ;
        RECT 49.950 0.440 50.110 4.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 51.360 5.260 ;
        RECT 0.560 2.430 0.900 4.820 ;
        RECT 2.080 2.410 2.240 4.820 ;
        RECT 3.740 2.410 3.900 4.820 ;
        RECT 5.080 2.410 5.240 4.820 ;
        RECT 6.740 2.410 6.900 4.820 ;
        RECT 8.400 2.410 8.560 4.820 ;
        RECT 11.400 2.410 11.560 4.820 ;
        RECT 13.060 2.410 13.220 4.820 ;
        RECT 14.720 2.410 14.880 4.820 ;
        RECT 16.380 2.410 16.540 4.820 ;
        RECT 18.040 2.410 18.200 4.820 ;
        RECT 19.700 2.410 19.860 4.820 ;
        RECT 21.360 2.410 21.520 4.820 ;
        RECT 23.020 2.410 23.180 4.820 ;
        RECT 24.680 2.410 24.840 4.820 ;
        RECT 26.850 2.430 27.190 4.820 ;
        RECT 27.540 2.410 27.700 4.820 ;
        RECT 29.200 2.410 29.360 4.820 ;
        RECT 30.860 2.410 31.020 4.820 ;
        RECT 32.520 2.410 32.680 4.820 ;
        RECT 34.180 2.410 34.340 4.820 ;
        RECT 35.840 2.410 36.000 4.820 ;
        RECT 37.500 2.410 37.660 4.820 ;
        RECT 39.160 2.410 39.320 4.820 ;
        RECT 40.820 2.410 40.980 4.820 ;
        RECT 42.480 2.410 42.640 4.820 ;
        RECT 44.140 2.410 44.300 4.820 ;
        RECT 45.800 2.410 45.960 4.820 ;
        RECT 47.460 2.410 47.620 4.820 ;
        RECT 49.120 2.410 49.280 4.820 ;
        RECT 50.460 2.430 50.800 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 51.360 0.220 ;
        RECT 0.560 0.220 0.900 1.150 ;
        RECT 2.080 0.220 2.240 1.170 ;
        RECT 3.740 0.220 3.900 1.170 ;
        RECT 5.080 0.220 5.240 1.170 ;
        RECT 6.740 0.220 6.900 1.170 ;
        RECT 8.400 0.220 8.560 1.170 ;
        RECT 16.380 0.220 16.540 1.170 ;
        RECT 18.040 0.220 18.200 1.170 ;
        RECT 19.700 0.220 19.860 1.170 ;
        RECT 21.360 0.220 21.520 1.170 ;
        RECT 23.020 0.220 23.180 1.170 ;
        RECT 24.680 0.220 24.840 1.170 ;
        RECT 26.340 0.220 26.500 1.170 ;
        RECT 26.850 0.220 27.190 1.150 ;
        RECT 27.540 0.220 27.700 1.170 ;
        RECT 29.200 0.220 29.360 1.170 ;
        RECT 30.860 0.220 31.020 1.170 ;
        RECT 32.520 0.220 32.680 1.170 ;
        RECT 34.180 0.220 34.340 1.170 ;
        RECT 35.840 0.220 36.000 1.170 ;
        RECT 37.500 0.220 37.660 1.170 ;
        RECT 39.160 0.220 39.320 1.170 ;
        RECT 40.820 0.220 40.980 1.170 ;
        RECT 42.480 0.220 42.640 1.170 ;
        RECT 44.140 0.220 44.300 1.170 ;
        RECT 45.800 0.220 45.960 1.170 ;
        RECT 47.460 0.220 47.620 1.170 ;
        RECT 49.120 0.220 49.280 1.170 ;
        RECT 50.460 0.220 50.800 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.250 0.440 1.410 1.655 ;
      RECT 1.250 1.655 2.570 1.815 ;
      RECT 1.250 1.815 1.410 4.600 ;
      RECT 2.570 1.655 2.730 1.850 ;
      RECT 2.730 1.690 3.950 1.850 ;
      RECT 2.910 0.440 3.070 1.350 ;
      RECT 2.910 1.350 4.545 1.510 ;
      RECT 2.910 2.030 4.545 2.190 ;
      RECT 2.910 2.190 3.070 4.600 ;
      RECT 4.545 1.170 4.570 2.410 ;
      RECT 4.570 0.440 4.730 4.600 ;
      RECT 4.730 1.170 4.755 2.410 ;
      RECT 4.755 1.690 5.460 1.850 ;
      RECT 5.910 0.440 6.070 1.350 ;
      RECT 5.910 1.350 15.870 1.510 ;
      RECT 5.910 1.510 6.070 2.030 ;
      RECT 5.910 2.030 10.890 2.190 ;
      RECT 5.910 2.190 6.070 4.600 ;
      RECT 7.570 0.440 7.730 1.350 ;
      RECT 7.570 1.510 7.730 2.030 ;
      RECT 7.570 2.190 7.730 4.600 ;
      RECT 9.230 0.440 9.390 1.350 ;
      RECT 9.230 1.510 9.390 2.030 ;
      RECT 9.230 2.190 9.390 4.600 ;
      RECT 10.035 0.660 10.245 0.950 ;
      RECT 10.035 4.310 10.245 4.600 ;
      RECT 10.060 0.440 10.220 0.660 ;
      RECT 10.060 0.950 10.220 1.170 ;
      RECT 10.060 2.410 10.220 4.310 ;
      RECT 10.890 0.440 11.050 1.350 ;
      RECT 10.890 2.030 11.050 4.600 ;
      RECT 11.695 0.660 11.905 0.950 ;
      RECT 11.720 0.440 11.880 0.660 ;
      RECT 11.720 0.950 11.880 1.170 ;
      RECT 12.230 2.030 26.615 2.190 ;
      RECT 12.230 2.190 12.390 4.600 ;
      RECT 12.550 0.440 12.710 1.350 ;
      RECT 13.355 0.660 13.565 0.950 ;
      RECT 13.380 0.440 13.540 0.660 ;
      RECT 13.380 0.950 13.540 1.170 ;
      RECT 13.890 2.190 14.050 4.600 ;
      RECT 14.210 0.440 14.370 1.350 ;
      RECT 15.015 0.660 15.225 0.950 ;
      RECT 15.040 0.440 15.200 0.660 ;
      RECT 15.040 0.950 15.200 1.170 ;
      RECT 15.485 2.190 15.775 2.240 ;
      RECT 15.550 2.240 15.710 4.600 ;
      RECT 15.870 0.440 16.030 1.510 ;
      RECT 16.210 1.350 16.965 1.850 ;
      RECT 17.145 1.300 17.435 1.350 ;
      RECT 17.145 1.350 26.615 1.510 ;
      RECT 17.210 0.440 17.370 1.300 ;
      RECT 17.210 2.190 17.370 4.600 ;
      RECT 18.870 0.440 19.030 1.350 ;
      RECT 18.870 2.190 19.030 4.600 ;
      RECT 20.530 0.440 20.690 1.350 ;
      RECT 20.530 2.190 20.690 4.600 ;
      RECT 22.190 0.440 22.350 1.350 ;
      RECT 22.190 2.190 22.350 4.600 ;
      RECT 23.850 0.440 24.010 1.350 ;
      RECT 23.850 2.190 24.010 4.600 ;
      RECT 25.510 0.440 25.670 1.350 ;
      RECT 25.510 2.190 25.670 4.600 ;
      RECT 26.615 1.350 27.425 1.560 ;
      RECT 26.615 2.020 27.425 2.230 ;
      RECT 50.330 1.350 51.140 1.560 ;
      RECT 50.330 2.020 51.140 2.230 ;
    LAYER Metal2 ;
      RECT 4.550 1.625 4.750 3.405 ;
      RECT 4.550 3.405 16.720 3.605 ;
      RECT 10.040 0.660 10.240 0.705 ;
      RECT 10.040 0.705 15.530 0.905 ;
      RECT 10.040 0.905 10.240 0.950 ;
      RECT 10.040 4.310 10.240 4.355 ;
      RECT 10.040 4.355 10.240 4.600 ;
      RECT 10.240 4.355 17.190 4.555 ;
      RECT 11.700 0.660 11.900 0.705 ;
      RECT 11.700 0.905 11.900 0.950 ;
      RECT 13.360 0.660 13.560 0.705 ;
      RECT 13.360 0.905 13.560 0.950 ;
      RECT 15.020 0.660 15.220 0.705 ;
      RECT 15.020 0.905 15.220 0.950 ;
      RECT 15.530 0.705 15.730 2.280 ;
      RECT 16.720 1.310 16.920 3.605 ;
      RECT 17.190 1.260 17.390 4.555 ;
      RECT 26.660 1.310 26.860 4.355 ;
      RECT 26.660 4.355 50.375 4.555 ;
      RECT 27.180 0.705 50.895 0.905 ;
      RECT 27.180 0.905 27.380 2.270 ;
      RECT 50.375 1.310 50.575 4.555 ;
      RECT 50.895 0.705 51.095 2.270 ;
  END
END tehvrow_buf_dp

END LIBRARY
