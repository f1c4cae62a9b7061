VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_buf_fb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_buf_fb 0 0 ;
  SIZE 45.600 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.520 1.995 2.320 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.680 0.440 22.840 1.350 ;
        RECT 22.680 1.350 44.260 2.230 ;
        RECT 22.680 2.230 22.840 4.600 ;
        RECT 24.340 0.440 24.500 1.350 ;
        RECT 24.340 2.230 24.500 4.600 ;
        RECT 26.000 0.440 26.160 1.350 ;
        RECT 26.000 2.230 26.160 4.600 ;
        RECT 27.660 0.440 27.820 1.350 ;
        RECT 27.660 2.230 27.820 4.600 ;
        RECT 29.320 0.440 29.480 1.350 ;
        RECT 29.320 2.230 29.480 4.600 ;
        RECT 30.980 0.440 31.140 1.350 ;
        RECT 30.980 2.230 31.140 4.600 ;
        RECT 32.640 0.440 32.800 1.350 ;
        RECT 32.640 2.230 32.800 4.600 ;
        RECT 34.300 0.440 34.460 1.350 ;
        RECT 34.300 2.230 34.460 4.600 ;
        RECT 35.960 0.440 36.120 1.350 ;
        RECT 35.960 2.230 36.120 4.600 ;
        RECT 37.620 0.440 37.780 1.350 ;
        RECT 37.620 2.230 37.780 4.600 ;
        RECT 39.280 0.440 39.440 1.350 ;
        RECT 39.280 2.230 39.440 4.600 ;
        RECT 40.940 0.440 41.100 1.350 ;
        RECT 40.940 2.230 41.100 4.600 ;
        RECT 42.600 0.440 42.760 1.350 ;
        RECT 42.600 2.230 42.760 4.600 ;
        RECT 44.260 0.440 44.420 4.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 45.600 5.260 ;
        RECT 0.490 2.430 0.830 4.820 ;
        RECT 2.010 2.410 2.170 4.820 ;
        RECT 3.670 2.410 3.830 4.820 ;
        RECT 8.330 2.410 8.490 4.820 ;
        RECT 9.990 2.410 10.150 4.820 ;
        RECT 11.650 2.410 11.810 4.820 ;
        RECT 13.310 2.410 13.470 4.820 ;
        RECT 14.970 2.410 15.130 4.820 ;
        RECT 16.630 2.410 16.790 4.820 ;
        RECT 17.140 2.410 17.300 4.820 ;
        RECT 20.650 2.410 20.810 4.820 ;
        RECT 21.160 2.430 21.500 4.820 ;
        RECT 21.850 2.410 22.010 4.820 ;
        RECT 23.510 2.410 23.670 4.820 ;
        RECT 25.170 2.410 25.330 4.820 ;
        RECT 26.830 2.410 26.990 4.820 ;
        RECT 28.490 2.410 28.650 4.820 ;
        RECT 30.150 2.410 30.310 4.820 ;
        RECT 31.810 2.410 31.970 4.820 ;
        RECT 33.470 2.410 33.630 4.820 ;
        RECT 35.130 2.410 35.290 4.820 ;
        RECT 36.790 2.410 36.950 4.820 ;
        RECT 38.450 2.410 38.610 4.820 ;
        RECT 40.110 2.410 40.270 4.820 ;
        RECT 41.770 2.410 41.930 4.820 ;
        RECT 43.430 2.410 43.590 4.820 ;
        RECT 44.770 2.430 45.110 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 45.600 0.220 ;
        RECT 0.490 0.220 0.830 1.150 ;
        RECT 2.010 0.220 2.170 1.170 ;
        RECT 3.670 0.220 3.830 1.170 ;
        RECT 5.840 0.220 6.000 1.170 ;
        RECT 7.500 0.220 7.660 1.170 ;
        RECT 9.160 0.220 9.320 1.170 ;
        RECT 10.820 0.220 10.980 1.170 ;
        RECT 12.480 0.220 12.640 1.170 ;
        RECT 14.140 0.220 14.300 1.170 ;
        RECT 18.480 0.220 18.640 1.170 ;
        RECT 20.650 0.220 20.810 1.170 ;
        RECT 21.160 0.220 21.500 1.150 ;
        RECT 21.850 0.220 22.010 1.170 ;
        RECT 23.510 0.220 23.670 1.170 ;
        RECT 25.170 0.220 25.330 1.170 ;
        RECT 26.830 0.220 26.990 1.170 ;
        RECT 28.490 0.220 28.650 1.170 ;
        RECT 30.150 0.220 30.310 1.170 ;
        RECT 31.810 0.220 31.970 1.170 ;
        RECT 33.470 0.220 33.630 1.170 ;
        RECT 35.130 0.220 35.290 1.170 ;
        RECT 36.790 0.220 36.950 1.170 ;
        RECT 38.450 0.220 38.610 1.170 ;
        RECT 40.110 0.220 40.270 1.170 ;
        RECT 41.770 0.220 41.930 1.170 ;
        RECT 43.430 0.220 43.590 1.170 ;
        RECT 44.770 0.220 45.110 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.180 0.440 1.340 1.655 ;
      RECT 1.180 1.655 2.500 1.815 ;
      RECT 1.180 1.815 1.340 4.600 ;
      RECT 2.500 1.655 2.660 1.850 ;
      RECT 2.660 1.690 3.880 1.850 ;
      RECT 2.840 0.440 3.000 1.350 ;
      RECT 2.840 1.350 4.475 1.510 ;
      RECT 2.840 2.030 4.475 2.190 ;
      RECT 2.840 2.190 3.000 4.600 ;
      RECT 4.475 1.170 4.500 2.410 ;
      RECT 4.500 0.440 4.660 4.600 ;
      RECT 4.660 1.170 4.685 2.410 ;
      RECT 4.985 4.310 5.195 4.600 ;
      RECT 5.010 0.440 5.170 1.350 ;
      RECT 5.010 1.350 9.990 1.510 ;
      RECT 5.010 1.510 5.170 4.310 ;
      RECT 5.515 2.020 6.325 2.230 ;
      RECT 5.815 2.955 6.025 3.245 ;
      RECT 5.840 2.410 6.000 2.955 ;
      RECT 5.840 3.245 6.000 4.600 ;
      RECT 6.645 4.310 6.855 4.600 ;
      RECT 6.670 0.440 6.830 1.350 ;
      RECT 6.670 1.510 6.830 4.310 ;
      RECT 7.475 2.955 7.685 3.245 ;
      RECT 7.500 2.410 7.660 2.955 ;
      RECT 7.500 3.245 7.660 4.600 ;
      RECT 8.110 1.690 13.690 1.850 ;
      RECT 8.330 0.440 8.490 1.350 ;
      RECT 9.135 2.955 9.345 3.245 ;
      RECT 9.160 2.410 9.320 2.955 ;
      RECT 9.160 3.245 9.320 4.600 ;
      RECT 9.990 0.440 10.150 1.510 ;
      RECT 10.330 1.350 10.620 1.690 ;
      RECT 10.820 2.030 17.140 2.190 ;
      RECT 10.820 2.190 10.980 4.600 ;
      RECT 11.625 0.405 11.835 0.695 ;
      RECT 11.650 0.695 11.810 1.170 ;
      RECT 12.480 2.190 12.640 4.600 ;
      RECT 13.285 0.405 13.495 0.695 ;
      RECT 13.310 0.695 13.470 1.170 ;
      RECT 14.140 2.190 14.300 4.600 ;
      RECT 14.625 0.405 14.835 0.695 ;
      RECT 14.650 0.695 14.810 1.170 ;
      RECT 15.455 0.820 15.665 1.110 ;
      RECT 15.480 0.440 15.640 0.820 ;
      RECT 15.480 1.110 15.640 2.030 ;
      RECT 15.800 2.190 15.960 4.600 ;
      RECT 15.985 1.350 16.795 1.560 ;
      RECT 16.285 0.405 16.495 0.695 ;
      RECT 16.310 0.695 16.470 1.170 ;
      RECT 17.115 0.820 17.325 1.110 ;
      RECT 17.140 0.440 17.300 0.820 ;
      RECT 17.140 1.110 17.300 2.190 ;
      RECT 17.945 0.405 18.155 0.695 ;
      RECT 17.945 2.455 18.155 2.745 ;
      RECT 17.970 0.695 18.130 1.170 ;
      RECT 17.970 2.030 18.130 2.455 ;
      RECT 17.970 2.745 18.130 4.600 ;
      RECT 18.130 2.030 19.310 2.190 ;
      RECT 18.280 1.350 18.750 1.560 ;
      RECT 19.310 0.440 19.470 2.190 ;
      RECT 19.795 1.965 20.005 2.255 ;
      RECT 19.820 0.440 19.980 1.965 ;
      RECT 19.820 2.255 19.980 4.600 ;
      RECT 20.185 2.020 20.655 2.230 ;
      RECT 20.925 1.350 21.735 1.560 ;
      RECT 20.925 2.020 21.735 2.230 ;
      RECT 44.640 1.350 45.450 1.560 ;
      RECT 44.640 2.020 45.450 2.230 ;
    LAYER Metal2 ;
      RECT 4.480 1.310 4.680 1.600 ;
      RECT 4.680 1.355 10.620 1.555 ;
      RECT 4.990 4.310 5.190 4.355 ;
      RECT 4.990 4.355 44.685 4.555 ;
      RECT 4.990 4.555 5.190 4.600 ;
      RECT 5.820 2.955 6.020 3.000 ;
      RECT 5.820 3.000 9.140 3.200 ;
      RECT 5.820 3.200 6.020 3.245 ;
      RECT 6.080 1.980 6.280 2.500 ;
      RECT 6.080 2.500 17.950 2.700 ;
      RECT 6.650 4.310 6.850 4.355 ;
      RECT 6.650 4.555 6.850 4.600 ;
      RECT 7.480 2.955 7.680 3.000 ;
      RECT 7.480 3.200 7.680 3.245 ;
      RECT 9.140 2.955 9.340 3.245 ;
      RECT 11.585 0.450 18.195 0.650 ;
      RECT 15.415 0.865 45.205 1.065 ;
      RECT 16.550 1.310 16.750 2.210 ;
      RECT 16.750 2.010 20.045 2.210 ;
      RECT 17.950 2.455 18.150 2.745 ;
      RECT 18.325 1.065 18.525 1.600 ;
      RECT 20.410 1.980 20.610 4.355 ;
      RECT 20.970 1.310 21.170 4.355 ;
      RECT 21.490 1.065 21.690 2.270 ;
      RECT 44.685 1.310 44.885 4.555 ;
      RECT 45.205 0.865 45.405 2.270 ;
  END
END tehvrow_buf_fb

END LIBRARY
