VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_buf_dp
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_buf_dp 0 0 ;
  SIZE 59.040 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.695 1.995 2.495 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.945 0.440 36.105 1.350 ;
        RECT 35.945 1.350 57.525 2.230 ;
        RECT 35.945 2.230 36.105 4.600 ;
        RECT 37.605 0.440 37.765 1.350 ;
        RECT 37.605 2.230 37.765 4.600 ;
        RECT 39.265 0.440 39.425 1.350 ;
        RECT 39.265 2.230 39.425 4.600 ;
        RECT 40.925 0.440 41.085 1.350 ;
        RECT 40.925 2.230 41.085 4.600 ;
        RECT 42.585 0.440 42.745 1.350 ;
        RECT 42.585 2.230 42.745 4.600 ;
        RECT 44.245 0.440 44.405 1.350 ;
        RECT 44.245 2.230 44.405 4.600 ;
        RECT 45.905 0.440 46.065 1.350 ;
        RECT 45.905 2.230 46.065 4.600 ;
        RECT 47.565 0.440 47.725 1.350 ;
        RECT 47.565 2.230 47.725 4.600 ;
        RECT 49.225 0.440 49.385 1.350 ;
        RECT 49.225 2.230 49.385 4.600 ;
        RECT 50.885 0.440 51.045 1.350 ;
        RECT 50.885 2.230 51.045 4.600 ;
        RECT 52.545 0.440 52.705 1.350 ;
        RECT 52.545 2.230 52.705 4.600 ;
        RECT 54.205 0.440 54.365 1.350 ;
        RECT 54.205 2.230 54.365 4.600 ;
        RECT 55.865 0.440 56.025 1.350 ;
        RECT 55.865 2.230 56.025 4.600 ;
        RECT 57.525 0.440 57.685 4.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 59.040 5.260 ;
        RECT 0.665 2.430 1.005 4.820 ;
        RECT 2.185 2.410 2.345 4.820 ;
        RECT 3.845 2.410 4.005 4.820 ;
        RECT 5.505 2.410 5.665 4.820 ;
        RECT 7.675 2.410 7.835 4.820 ;
        RECT 9.335 2.410 9.495 4.820 ;
        RECT 10.995 2.410 11.155 4.820 ;
        RECT 12.655 2.410 12.815 4.820 ;
        RECT 17.315 2.410 17.475 4.820 ;
        RECT 18.975 2.410 19.135 4.820 ;
        RECT 20.635 2.410 20.795 4.820 ;
        RECT 22.295 2.410 22.455 4.820 ;
        RECT 23.955 2.410 24.115 4.820 ;
        RECT 25.615 2.410 25.775 4.820 ;
        RECT 27.275 2.410 27.435 4.820 ;
        RECT 28.935 2.410 29.095 4.820 ;
        RECT 30.595 2.410 30.755 4.820 ;
        RECT 32.255 2.410 32.415 4.820 ;
        RECT 33.915 2.410 34.075 4.820 ;
        RECT 34.425 2.430 34.765 4.820 ;
        RECT 35.115 2.410 35.275 4.820 ;
        RECT 36.775 2.410 36.935 4.820 ;
        RECT 38.435 2.410 38.595 4.820 ;
        RECT 40.095 2.410 40.255 4.820 ;
        RECT 41.755 2.410 41.915 4.820 ;
        RECT 43.415 2.410 43.575 4.820 ;
        RECT 45.075 2.410 45.235 4.820 ;
        RECT 46.735 2.410 46.895 4.820 ;
        RECT 48.395 2.410 48.555 4.820 ;
        RECT 50.055 2.410 50.215 4.820 ;
        RECT 51.715 2.410 51.875 4.820 ;
        RECT 53.375 2.410 53.535 4.820 ;
        RECT 55.035 2.410 55.195 4.820 ;
        RECT 56.695 2.410 56.855 4.820 ;
        RECT 58.035 2.430 58.375 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 59.040 0.220 ;
        RECT 0.665 0.220 1.005 1.150 ;
        RECT 2.185 0.220 2.345 1.170 ;
        RECT 3.845 0.220 4.005 1.170 ;
        RECT 5.505 0.220 5.665 1.170 ;
        RECT 7.675 0.220 7.835 1.170 ;
        RECT 9.335 0.220 9.495 1.170 ;
        RECT 10.995 0.220 11.155 1.170 ;
        RECT 12.655 0.220 12.815 1.170 ;
        RECT 24.785 0.220 24.945 1.170 ;
        RECT 26.445 0.220 26.605 1.170 ;
        RECT 28.105 0.220 28.265 1.170 ;
        RECT 29.765 0.220 29.925 1.170 ;
        RECT 31.425 0.220 31.585 1.170 ;
        RECT 33.085 0.220 33.245 1.170 ;
        RECT 34.425 0.220 34.765 1.150 ;
        RECT 35.115 0.220 35.275 1.170 ;
        RECT 36.775 0.220 36.935 1.170 ;
        RECT 38.435 0.220 38.595 1.170 ;
        RECT 40.095 0.220 40.255 1.170 ;
        RECT 41.755 0.220 41.915 1.170 ;
        RECT 43.415 0.220 43.575 1.170 ;
        RECT 45.075 0.220 45.235 1.170 ;
        RECT 46.735 0.220 46.895 1.170 ;
        RECT 48.395 0.220 48.555 1.170 ;
        RECT 50.055 0.220 50.215 1.170 ;
        RECT 51.715 0.220 51.875 1.170 ;
        RECT 53.375 0.220 53.535 1.170 ;
        RECT 55.035 0.220 55.195 1.170 ;
        RECT 56.695 0.220 56.855 1.170 ;
        RECT 58.035 0.220 58.375 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.355 0.440 1.515 1.655 ;
      RECT 1.355 1.655 2.675 1.815 ;
      RECT 1.355 1.815 1.515 4.600 ;
      RECT 2.675 1.655 2.835 1.850 ;
      RECT 2.835 1.690 4.055 1.850 ;
      RECT 3.015 0.440 3.175 1.350 ;
      RECT 3.015 1.350 6.310 1.510 ;
      RECT 3.015 2.030 6.310 2.190 ;
      RECT 3.015 2.190 3.175 4.600 ;
      RECT 4.675 0.440 4.835 1.350 ;
      RECT 4.675 1.510 4.835 2.030 ;
      RECT 4.675 2.190 4.835 4.600 ;
      RECT 6.310 1.170 6.335 2.410 ;
      RECT 6.335 0.440 6.495 4.600 ;
      RECT 6.495 1.170 6.520 2.410 ;
      RECT 6.520 1.690 8.055 1.850 ;
      RECT 6.845 0.440 7.005 1.350 ;
      RECT 6.845 1.350 23.445 1.510 ;
      RECT 6.845 2.030 16.805 2.190 ;
      RECT 6.845 2.190 7.005 4.600 ;
      RECT 8.505 0.440 8.665 1.350 ;
      RECT 8.505 1.510 8.665 2.030 ;
      RECT 8.505 2.190 8.665 4.600 ;
      RECT 10.165 0.440 10.325 1.350 ;
      RECT 10.165 1.510 10.325 2.030 ;
      RECT 10.165 2.190 10.325 4.600 ;
      RECT 11.825 0.440 11.985 1.350 ;
      RECT 11.825 1.510 11.985 2.030 ;
      RECT 11.825 2.190 11.985 4.600 ;
      RECT 13.485 0.440 13.645 1.350 ;
      RECT 13.485 1.510 13.645 2.030 ;
      RECT 13.485 2.190 13.645 4.600 ;
      RECT 14.290 0.660 14.500 0.950 ;
      RECT 14.290 4.310 14.500 4.600 ;
      RECT 14.315 0.440 14.475 0.660 ;
      RECT 14.315 0.950 14.475 1.170 ;
      RECT 14.315 2.410 14.475 4.310 ;
      RECT 15.145 0.440 15.305 1.350 ;
      RECT 15.145 2.190 15.305 4.600 ;
      RECT 15.950 0.660 16.160 0.950 ;
      RECT 15.950 4.310 16.160 4.600 ;
      RECT 15.975 0.440 16.135 0.660 ;
      RECT 15.975 0.950 16.135 1.170 ;
      RECT 15.975 2.410 16.135 4.310 ;
      RECT 16.805 0.440 16.965 1.350 ;
      RECT 16.805 2.030 16.965 4.600 ;
      RECT 17.610 0.660 17.820 0.950 ;
      RECT 17.635 0.440 17.795 0.660 ;
      RECT 17.635 0.950 17.795 1.170 ;
      RECT 18.145 2.030 34.190 2.190 ;
      RECT 18.145 2.190 18.305 4.600 ;
      RECT 18.465 0.440 18.625 1.350 ;
      RECT 19.270 0.660 19.480 0.950 ;
      RECT 19.295 0.440 19.455 0.660 ;
      RECT 19.295 0.950 19.455 1.170 ;
      RECT 19.805 2.190 19.965 4.600 ;
      RECT 20.125 0.440 20.285 1.350 ;
      RECT 20.930 0.660 21.140 0.950 ;
      RECT 20.955 0.440 21.115 0.660 ;
      RECT 20.955 0.950 21.115 1.170 ;
      RECT 21.465 2.190 21.625 4.600 ;
      RECT 21.785 0.440 21.945 1.350 ;
      RECT 22.590 0.660 22.800 0.950 ;
      RECT 22.615 0.440 22.775 0.660 ;
      RECT 22.615 0.950 22.775 1.170 ;
      RECT 23.060 2.190 23.350 2.240 ;
      RECT 23.125 2.240 23.285 4.600 ;
      RECT 23.445 0.440 23.605 1.510 ;
      RECT 24.250 0.660 24.460 0.950 ;
      RECT 24.275 0.440 24.435 0.660 ;
      RECT 24.275 0.950 24.435 1.170 ;
      RECT 24.615 1.350 24.875 1.850 ;
      RECT 24.785 2.190 24.945 4.600 ;
      RECT 25.550 1.300 25.840 1.350 ;
      RECT 25.550 1.350 34.190 1.510 ;
      RECT 25.615 0.440 25.775 1.300 ;
      RECT 26.445 2.190 26.605 4.600 ;
      RECT 27.275 0.440 27.435 1.350 ;
      RECT 28.105 2.190 28.265 4.600 ;
      RECT 28.935 0.440 29.095 1.350 ;
      RECT 29.765 2.190 29.925 4.600 ;
      RECT 30.595 0.440 30.755 1.350 ;
      RECT 31.425 2.190 31.585 4.600 ;
      RECT 32.255 0.440 32.415 1.350 ;
      RECT 33.085 2.190 33.245 4.600 ;
      RECT 34.190 1.350 35.000 1.560 ;
      RECT 34.190 2.020 35.000 2.230 ;
      RECT 57.905 1.350 58.715 1.560 ;
      RECT 57.905 2.020 58.715 2.230 ;
    LAYER Metal2 ;
      RECT 6.315 1.625 6.515 3.405 ;
      RECT 6.315 3.405 24.645 3.605 ;
      RECT 14.295 0.660 14.495 0.705 ;
      RECT 14.295 0.705 24.255 0.905 ;
      RECT 14.295 0.905 14.495 0.950 ;
      RECT 14.295 4.310 14.495 4.355 ;
      RECT 14.295 4.355 25.595 4.555 ;
      RECT 14.295 4.555 14.495 4.600 ;
      RECT 15.955 0.660 16.155 0.705 ;
      RECT 15.955 0.905 16.155 0.950 ;
      RECT 15.955 4.310 16.155 4.355 ;
      RECT 15.955 4.555 16.155 4.600 ;
      RECT 17.615 0.660 17.815 0.705 ;
      RECT 17.615 0.905 17.815 0.950 ;
      RECT 19.275 0.660 19.475 0.705 ;
      RECT 19.275 0.905 19.475 0.950 ;
      RECT 20.935 0.660 21.135 0.705 ;
      RECT 20.935 0.905 21.135 0.950 ;
      RECT 22.595 0.660 22.795 0.705 ;
      RECT 22.595 0.905 22.795 0.950 ;
      RECT 23.105 0.905 23.305 2.280 ;
      RECT 24.255 0.660 24.455 0.950 ;
      RECT 24.645 1.455 24.845 3.605 ;
      RECT 25.595 1.260 25.795 4.555 ;
      RECT 34.235 1.310 34.435 4.355 ;
      RECT 34.235 4.355 57.950 4.555 ;
      RECT 34.755 0.705 58.470 0.905 ;
      RECT 34.755 0.905 34.955 2.270 ;
      RECT 57.950 1.310 58.150 4.555 ;
      RECT 58.470 0.705 58.670 2.270 ;
  END
END tehvrow_buf_dp

END LIBRARY
