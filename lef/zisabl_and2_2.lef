VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_2
  CLASS CORE ;
  FOREIGN zisabl_and2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.320 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.765 12.275 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.625 0.765 17.795 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.025 0.765 13.195 1.615 ;
        RECT 14.405 0.765 14.575 1.615 ;
      LAYER met1 ;
        RECT 12.965 1.415 13.255 1.645 ;
        RECT 14.345 1.415 14.635 1.645 ;
        RECT 13.110 1.460 14.490 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.765 15.495 1.615 ;
        RECT 16.245 0.765 16.415 1.615 ;
      LAYER met1 ;
        RECT 15.265 1.415 15.555 1.645 ;
        RECT 16.185 1.415 16.475 1.645 ;
        RECT 15.410 1.460 16.330 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.265 2.155 1.955 ;
        RECT 6.585 1.265 6.755 1.955 ;
        RECT 11.185 0.765 11.355 1.955 ;
        RECT 18.545 0.765 18.715 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 6.525 1.755 6.815 1.985 ;
        RECT 11.125 1.755 11.415 1.985 ;
        RECT 18.485 1.755 18.775 1.985 ;
        RECT 2.070 1.800 18.630 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 19.320 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 19.320 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 19.510 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 19.320 2.960 ;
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
        RECT 7.505 0.280 7.675 2.255 ;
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
      RECT 3.045 0.280 3.215 0.610 ;
      RECT 3.045 1.925 3.215 2.720 ;
      RECT 3.930 1.105 4.100 1.615 ;
      RECT 3.930 1.105 4.810 1.275 ;
      RECT 5.525 0.280 5.695 0.935 ;
      RECT 5.525 1.925 5.695 2.720 ;
      RECT 5.865 0.765 6.035 1.615 ;
      RECT 6.245 0.280 6.415 2.255 ;
      RECT 6.925 0.000 7.095 0.610 ;
      RECT 6.925 1.925 7.095 2.720 ;
      RECT 7.165 0.765 7.335 1.275 ;
      RECT 8.135 0.765 8.305 1.275 ;
      RECT 8.375 0.000 8.545 0.610 ;
      RECT 8.375 1.925 8.545 2.720 ;
      RECT 8.935 0.280 9.105 0.610 ;
      RECT 9.275 0.000 9.445 1.095 ;
      RECT 9.615 0.280 9.785 0.610 ;
      RECT 10.175 0.280 10.345 0.935 ;
      RECT 10.515 0.000 10.685 1.095 ;
      RECT 10.855 0.000 11.025 0.610 ;
      RECT 11.525 0.280 11.695 1.275 ;
      RECT 12.445 0.280 12.615 2.295 ;
      RECT 13.265 0.280 13.435 0.610 ;
      RECT 13.480 1.265 13.650 2.720 ;
      RECT 13.695 0.280 13.865 0.935 ;
      RECT 14.645 0.280 14.815 0.610 ;
      RECT 15.665 0.280 15.835 0.935 ;
      RECT 16.585 0.280 16.755 2.295 ;
      RECT 17.145 0.280 17.315 0.610 ;
      RECT 17.965 0.280 18.135 1.275 ;
      RECT 18.785 0.000 18.955 0.610 ;
      RECT 0.000 -0.085 19.320 0.085 ;
      RECT 0.000 2.635 19.320 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 2.645 1.415 2.935 1.645 ;
      RECT 2.985 0.395 3.275 0.625 ;
      RECT 4.300 1.120 4.440 1.600 ;
      RECT 3.870 1.415 4.160 1.645 ;
      RECT 4.580 1.075 4.870 1.305 ;
      RECT 5.465 0.735 5.755 0.965 ;
      RECT 5.805 1.415 6.095 1.645 ;
      RECT 6.185 1.075 6.475 1.305 ;
      RECT 7.105 1.075 7.395 1.305 ;
      RECT 8.075 1.075 8.365 1.305 ;
      RECT 8.875 0.395 9.165 0.625 ;
      RECT 9.555 0.395 9.845 0.625 ;
      RECT 10.115 0.735 10.405 0.965 ;
      RECT 11.465 1.075 11.755 1.305 ;
      RECT 12.385 2.095 12.675 2.325 ;
      RECT 13.205 0.395 13.495 0.625 ;
      RECT 13.635 0.735 13.925 0.965 ;
      RECT 14.585 0.395 14.875 0.625 ;
      RECT 15.605 0.735 15.895 0.965 ;
      RECT 16.525 2.095 16.815 2.325 ;
      RECT 17.085 0.395 17.375 0.625 ;
      RECT 17.905 1.075 18.195 1.305 ;
      RECT 0.520 1.120 4.370 1.260 ;
      RECT 2.790 1.460 4.015 1.600 ;
      RECT 3.130 0.440 13.350 0.580 ;
      RECT 4.370 1.460 5.950 1.600 ;
      RECT 4.725 1.120 8.220 1.260 ;
      RECT 5.610 0.780 15.750 0.920 ;
      RECT 11.610 1.120 18.050 1.260 ;
      RECT 12.530 2.140 16.670 2.280 ;
      RECT 14.730 0.440 17.230 0.580 ;
  END
END zisabl_and2_2

END LIBRARY
