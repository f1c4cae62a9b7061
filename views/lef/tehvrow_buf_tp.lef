VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tehvrow_buf_tp
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tehvrow_buf_tp 0 0 ;
  SIZE 34.560 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tehvrow_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 1.995 1.485 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.475 0.440 12.635 1.350 ;
        RECT 12.475 1.350 25.755 2.230 ;
        RECT 12.475 2.230 12.635 4.600 ;
        RECT 14.135 0.440 14.295 1.350 ;
        RECT 14.135 2.230 14.295 4.600 ;
        RECT 15.795 0.440 15.955 1.350 ;
        RECT 15.795 2.230 15.955 4.600 ;
        RECT 17.455 0.440 17.615 1.350 ;
        RECT 17.455 2.230 17.615 4.600 ;
        RECT 19.115 0.440 19.275 1.350 ;
        RECT 19.115 2.230 19.275 4.600 ;
        RECT 20.775 0.440 20.935 1.350 ;
        RECT 20.775 2.230 20.935 4.600 ;
        RECT 22.435 0.440 22.595 1.350 ;
        RECT 22.435 2.230 22.595 4.600 ;
        RECT 24.095 0.440 24.255 1.350 ;
        RECT 24.095 2.230 24.255 4.600 ;
        RECT 25.755 0.440 25.915 4.600 ;
        RECT 27.415 0.440 27.575 1.350 ;
        RECT 27.415 1.350 34.055 2.230 ;
        RECT 27.415 2.230 27.575 4.600 ;
        RECT 29.075 0.440 29.235 1.350 ;
        RECT 29.075 2.230 29.235 4.600 ;
        RECT 30.735 0.440 30.895 1.350 ;
        RECT 30.735 2.230 30.895 4.600 ;
        RECT 32.395 0.440 32.555 1.350 ;
        RECT 32.395 2.230 32.555 4.600 ;
        RECT 34.055 0.440 34.215 4.600 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 34.560 5.260 ;
        RECT 1.175 2.410 1.335 4.820 ;
        RECT 2.835 2.410 2.995 4.820 ;
        RECT 5.005 2.410 5.165 4.820 ;
        RECT 6.665 2.410 6.825 4.820 ;
        RECT 8.325 2.410 8.485 4.820 ;
        RECT 9.985 2.410 10.145 4.820 ;
        RECT 11.645 2.410 11.805 4.820 ;
        RECT 13.305 2.410 13.465 4.820 ;
        RECT 14.965 2.410 15.125 4.820 ;
        RECT 16.625 2.410 16.785 4.820 ;
        RECT 18.285 2.410 18.445 4.820 ;
        RECT 19.945 2.410 20.105 4.820 ;
        RECT 21.605 2.410 21.765 4.820 ;
        RECT 23.265 2.410 23.425 4.820 ;
        RECT 24.925 2.410 25.085 4.820 ;
        RECT 26.585 2.410 26.745 4.820 ;
        RECT 28.245 2.410 28.405 4.820 ;
        RECT 29.905 2.410 30.065 4.820 ;
        RECT 31.565 2.410 31.725 4.820 ;
        RECT 33.225 2.410 33.385 4.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 34.560 0.220 ;
        RECT 1.175 0.220 1.335 1.170 ;
        RECT 2.835 0.220 2.995 1.170 ;
        RECT 5.005 0.220 5.165 1.170 ;
        RECT 6.665 0.220 6.825 1.170 ;
        RECT 8.325 0.220 8.485 1.170 ;
        RECT 9.985 0.220 10.145 1.170 ;
        RECT 11.645 0.220 11.805 1.170 ;
        RECT 13.305 0.220 13.465 1.170 ;
        RECT 14.965 0.220 15.125 1.170 ;
        RECT 16.625 0.220 16.785 1.170 ;
        RECT 18.285 0.220 18.445 1.170 ;
        RECT 19.945 0.220 20.105 1.170 ;
        RECT 21.605 0.220 21.765 1.170 ;
        RECT 23.265 0.220 23.425 1.170 ;
        RECT 24.925 0.220 25.085 1.170 ;
        RECT 26.585 0.220 26.745 1.170 ;
        RECT 28.245 0.220 28.405 1.170 ;
        RECT 29.905 0.220 30.065 1.170 ;
        RECT 31.565 0.220 31.725 1.170 ;
        RECT 33.225 0.220 33.385 1.170 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.345 0.440 0.505 1.655 ;
      RECT 0.345 1.655 1.665 1.815 ;
      RECT 0.345 1.815 0.505 4.600 ;
      RECT 1.665 1.655 1.825 1.850 ;
      RECT 1.825 1.690 3.045 1.850 ;
      RECT 2.005 0.440 2.165 1.350 ;
      RECT 2.005 1.350 3.665 1.510 ;
      RECT 2.005 2.030 3.665 2.190 ;
      RECT 2.005 2.190 2.165 4.600 ;
      RECT 3.665 0.440 3.825 4.600 ;
      RECT 3.825 1.690 10.365 1.850 ;
      RECT 4.175 0.440 4.335 1.350 ;
      RECT 4.175 1.350 10.790 1.510 ;
      RECT 4.175 2.030 10.790 2.190 ;
      RECT 4.175 2.190 4.335 4.600 ;
      RECT 5.835 0.440 5.995 1.350 ;
      RECT 5.835 2.190 5.995 4.600 ;
      RECT 7.495 0.440 7.655 1.350 ;
      RECT 7.495 2.190 7.655 4.600 ;
      RECT 9.155 0.440 9.315 1.350 ;
      RECT 9.155 2.190 9.315 4.600 ;
      RECT 10.790 1.170 11.000 1.690 ;
      RECT 10.790 1.690 12.060 1.850 ;
      RECT 10.790 1.850 11.000 2.410 ;
      RECT 10.815 0.440 10.975 1.170 ;
      RECT 10.815 2.410 10.975 4.600 ;
      RECT 12.060 1.490 12.220 2.090 ;
      RECT 26.260 1.350 27.070 1.560 ;
    LAYER Metal2 ;
      RECT 10.795 0.705 26.825 0.905 ;
      RECT 10.795 0.905 10.995 1.915 ;
      RECT 25.255 1.820 28.075 2.240 ;
      RECT 26.825 0.705 27.025 1.600 ;
  END
END tehvrow_buf_tp

END LIBRARY
