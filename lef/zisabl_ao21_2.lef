VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_ao21_2
  CLASS CORE ;
  FOREIGN zisabl_ao21_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.460 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.785 0.765 15.955 1.095 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.705 0.765 16.875 1.095 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.005 0.765 19.175 1.095 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.765 0.765 21.935 1.095 ;
    END
  END A2_N
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.485 0.765 13.655 1.095 ;
    END
  END B1
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.765 14.575 1.095 ;
    END
  END B1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.265 2.155 1.955 ;
        RECT 7.505 1.265 7.675 1.955 ;
        RECT 11.185 1.265 11.355 1.955 ;
        RECT 12.565 1.265 12.735 1.955 ;
        RECT 18.085 1.265 18.255 1.955 ;
        RECT 19.925 0.765 20.095 1.955 ;
        RECT 20.845 0.765 21.015 1.955 ;
        RECT 22.685 1.265 22.855 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 11.125 1.755 11.415 1.985 ;
        RECT 12.505 1.755 12.795 1.985 ;
        RECT 18.025 1.755 18.315 1.985 ;
        RECT 19.865 1.755 20.155 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 22.625 1.755 22.915 1.985 ;
        RECT 0.070 1.800 22.770 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 23.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 23.460 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 23.650 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 23.460 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.280 1.235 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.280 8.595 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 1.925 0.365 2.720 ;
      RECT 0.435 0.765 0.605 1.275 ;
      RECT 1.405 0.765 1.575 1.275 ;
      RECT 1.645 0.000 1.815 0.610 ;
      RECT 1.645 1.925 1.815 2.720 ;
      RECT 2.325 0.280 2.495 2.255 ;
      RECT 2.705 0.765 2.875 1.615 ;
      RECT 3.045 0.280 3.215 0.935 ;
      RECT 3.045 1.925 3.215 2.720 ;
      RECT 4.390 1.105 4.560 1.615 ;
      RECT 4.390 1.105 5.270 1.275 ;
      RECT 6.445 0.280 6.615 0.935 ;
      RECT 6.445 1.925 6.615 2.720 ;
      RECT 6.785 0.765 6.955 1.615 ;
      RECT 7.165 0.280 7.335 2.255 ;
      RECT 7.845 0.000 8.015 0.610 ;
      RECT 7.845 1.925 8.015 2.720 ;
      RECT 8.085 0.765 8.255 1.275 ;
      RECT 9.055 0.765 9.225 1.275 ;
      RECT 9.295 0.000 9.465 0.610 ;
      RECT 9.295 1.925 9.465 2.720 ;
      RECT 9.855 0.280 10.025 0.935 ;
      RECT 10.195 0.000 10.365 1.095 ;
      RECT 10.535 0.000 10.705 0.610 ;
      RECT 10.535 1.925 10.705 2.720 ;
      RECT 11.525 0.280 11.695 2.255 ;
      RECT 11.865 1.265 12.035 2.720 ;
      RECT 12.205 0.280 12.375 2.255 ;
      RECT 12.905 1.925 13.075 2.720 ;
      RECT 13.245 0.280 13.415 0.610 ;
      RECT 13.825 0.280 13.995 2.295 ;
      RECT 14.745 0.280 14.915 0.935 ;
      RECT 15.545 0.280 15.715 0.610 ;
      RECT 16.125 0.280 16.295 1.275 ;
      RECT 17.045 0.280 17.215 2.295 ;
      RECT 17.745 1.925 17.915 2.720 ;
      RECT 18.425 0.280 18.595 2.255 ;
      RECT 19.345 0.280 19.515 1.275 ;
      RECT 20.165 0.000 20.335 0.610 ;
      RECT 21.185 0.280 21.355 1.275 ;
      RECT 22.105 0.280 22.275 2.295 ;
      RECT 23.025 1.925 23.195 2.720 ;
      RECT 0.000 -0.085 23.460 0.085 ;
      RECT 0.000 2.635 23.460 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 2.645 1.415 2.935 1.645 ;
      RECT 2.985 0.735 3.275 0.965 ;
      RECT 4.760 1.120 4.900 1.600 ;
      RECT 4.330 1.415 4.620 1.645 ;
      RECT 5.040 1.075 5.330 1.305 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 6.385 0.735 6.675 0.965 ;
      RECT 6.725 1.415 7.015 1.645 ;
      RECT 7.105 1.075 7.395 1.305 ;
      RECT 8.025 1.075 8.315 1.305 ;
      RECT 8.995 1.075 9.285 1.305 ;
      RECT 9.795 0.735 10.085 0.965 ;
      RECT 11.465 0.735 11.755 0.965 ;
      RECT 12.145 0.395 12.435 0.625 ;
      RECT 13.185 0.395 13.475 0.625 ;
      RECT 13.765 2.095 14.055 2.325 ;
      RECT 14.685 0.735 14.975 0.965 ;
      RECT 15.485 0.395 15.775 0.625 ;
      RECT 16.065 1.075 16.355 1.305 ;
      RECT 16.985 2.095 17.275 2.325 ;
      RECT 18.365 1.075 18.655 1.305 ;
      RECT 19.285 1.075 19.575 1.305 ;
      RECT 21.125 1.075 21.415 1.305 ;
      RECT 22.045 2.095 22.335 2.325 ;
      RECT 0.520 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.140 1.260 ;
      RECT 5.225 0.440 15.630 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 5.595 0.780 14.830 0.920 ;
      RECT 13.910 2.140 22.190 2.280 ;
      RECT 16.210 1.120 18.510 1.260 ;
      RECT 19.430 1.120 21.270 1.260 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
  END
END zisabl_ao21_2

END LIBRARY
