VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_4
  CLASS CORE ;
  FOREIGN zisabl_and2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.160 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.485 0.765 13.655 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.465 0.765 19.635 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.765 14.575 1.615 ;
        RECT 18.085 0.765 18.255 1.615 ;
      LAYER met1 ;
        RECT 14.345 1.415 14.635 1.645 ;
        RECT 18.025 1.415 18.315 1.645 ;
        RECT 14.490 1.460 18.170 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.785 0.425 15.955 1.095 ;
        RECT 17.165 0.425 17.335 1.095 ;
      LAYER met1 ;
        RECT 15.725 0.395 16.015 0.625 ;
        RECT 17.105 0.395 17.395 0.625 ;
        RECT 15.870 0.440 17.250 0.580 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.265 3.535 1.955 ;
        RECT 7.045 1.265 7.215 1.955 ;
        RECT 12.565 0.765 12.735 1.955 ;
        RECT 20.385 0.765 20.555 1.955 ;
      LAYER met1 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 6.985 1.755 7.275 1.985 ;
        RECT 12.505 1.755 12.795 1.985 ;
        RECT 20.325 1.755 20.615 1.985 ;
        RECT 3.450 1.800 20.470 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 21.160 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 21.160 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 21.350 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 21.160 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.280 1.235 2.295 ;
        RECT 2.445 0.280 2.615 2.295 ;
      LAYER met1 ;
        RECT 1.005 2.095 1.295 2.325 ;
        RECT 2.385 2.095 2.675 2.325 ;
        RECT 1.150 2.140 2.530 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 0.280 8.135 2.295 ;
        RECT 9.345 0.280 9.515 2.295 ;
      LAYER met1 ;
        RECT 7.905 2.095 8.195 2.325 ;
        RECT 9.285 2.095 9.575 2.325 ;
        RECT 8.050 2.140 9.430 2.280 ;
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
      RECT 1.945 0.765 2.115 1.275 ;
      RECT 2.785 0.765 2.955 1.275 ;
      RECT 3.025 0.000 3.195 0.610 ;
      RECT 3.025 1.925 3.195 2.720 ;
      RECT 3.705 0.280 3.875 2.255 ;
      RECT 4.085 0.765 4.255 1.615 ;
      RECT 4.425 0.280 4.595 0.610 ;
      RECT 4.425 1.925 4.595 2.720 ;
      RECT 4.515 1.105 4.685 1.615 ;
      RECT 4.515 1.105 5.395 1.275 ;
      RECT 5.985 0.280 6.155 0.935 ;
      RECT 5.985 1.925 6.155 2.720 ;
      RECT 6.325 0.765 6.495 1.615 ;
      RECT 6.705 0.280 6.875 2.255 ;
      RECT 7.385 0.000 7.555 0.610 ;
      RECT 7.385 1.925 7.555 2.720 ;
      RECT 7.625 0.765 7.795 1.275 ;
      RECT 8.465 0.765 8.635 1.275 ;
      RECT 8.765 0.000 8.935 0.610 ;
      RECT 8.765 1.925 8.935 2.720 ;
      RECT 9.005 0.765 9.175 1.275 ;
      RECT 9.975 0.765 10.145 1.275 ;
      RECT 10.215 0.000 10.385 0.610 ;
      RECT 10.215 1.925 10.385 2.720 ;
      RECT 10.775 0.280 10.945 0.610 ;
      RECT 11.115 0.000 11.285 1.095 ;
      RECT 11.455 0.280 11.625 0.610 ;
      RECT 12.015 0.000 12.185 0.610 ;
      RECT 12.905 0.280 13.075 1.275 ;
      RECT 13.825 0.280 13.995 2.295 ;
      RECT 14.645 0.280 14.815 0.610 ;
      RECT 14.860 1.265 15.030 2.720 ;
      RECT 15.075 0.280 15.245 0.935 ;
      RECT 16.125 0.280 16.295 2.295 ;
      RECT 16.685 0.280 16.855 0.935 ;
      RECT 17.505 0.280 17.675 2.295 ;
      RECT 18.425 0.280 18.595 0.935 ;
      RECT 18.985 0.280 19.155 2.295 ;
      RECT 19.805 0.280 19.975 1.275 ;
      RECT 20.625 0.000 20.795 0.610 ;
      RECT 0.000 -0.085 21.160 0.085 ;
      RECT 0.000 2.635 21.160 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 1.885 1.075 2.175 1.305 ;
      RECT 2.725 1.075 3.015 1.305 ;
      RECT 3.645 1.075 3.935 1.305 ;
      RECT 4.025 1.415 4.315 1.645 ;
      RECT 4.365 0.395 4.655 0.625 ;
      RECT 4.885 1.120 5.025 1.600 ;
      RECT 4.455 1.415 4.745 1.645 ;
      RECT 5.165 1.075 5.455 1.305 ;
      RECT 5.925 0.735 6.215 0.965 ;
      RECT 6.265 1.415 6.555 1.645 ;
      RECT 6.645 1.075 6.935 1.305 ;
      RECT 7.565 1.075 7.855 1.305 ;
      RECT 8.405 1.075 8.695 1.305 ;
      RECT 8.945 1.075 9.235 1.305 ;
      RECT 9.915 1.075 10.205 1.305 ;
      RECT 10.715 0.395 11.005 0.625 ;
      RECT 11.395 0.395 11.685 0.625 ;
      RECT 12.845 1.075 13.135 1.305 ;
      RECT 13.765 2.095 14.055 2.325 ;
      RECT 14.585 0.395 14.875 0.625 ;
      RECT 15.015 0.735 15.305 0.965 ;
      RECT 16.065 2.095 16.355 2.325 ;
      RECT 16.625 0.735 16.915 0.965 ;
      RECT 17.445 2.095 17.735 2.325 ;
      RECT 18.365 0.735 18.655 0.965 ;
      RECT 18.925 2.095 19.215 2.325 ;
      RECT 19.745 1.075 20.035 1.305 ;
      RECT 0.520 1.120 4.955 1.260 ;
      RECT 4.170 1.460 4.600 1.600 ;
      RECT 4.510 0.440 14.730 0.580 ;
      RECT 4.955 1.460 6.410 1.600 ;
      RECT 5.310 1.120 10.060 1.260 ;
      RECT 6.070 0.780 18.510 0.920 ;
      RECT 12.990 1.120 19.890 1.260 ;
      RECT 13.910 2.140 16.210 2.280 ;
      RECT 17.590 2.140 19.070 2.280 ;
  END
END zisabl_and2_4

END LIBRARY
