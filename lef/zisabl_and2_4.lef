VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_4
  CLASS CORE ;
  FOREIGN zisabl_and2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.080 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.865 0.765 15.035 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.385 0.765 20.555 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.785 0.765 15.955 1.615 ;
        RECT 17.165 0.765 17.335 1.615 ;
      LAYER met1 ;
        RECT 15.725 1.415 16.015 1.645 ;
        RECT 17.105 1.415 17.395 1.645 ;
        RECT 15.870 1.460 17.250 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.085 0.765 18.255 1.615 ;
        RECT 19.005 0.765 19.175 1.615 ;
      LAYER met1 ;
        RECT 18.025 1.415 18.315 1.645 ;
        RECT 18.945 1.415 19.235 1.645 ;
        RECT 18.170 1.460 19.090 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.265 3.535 1.955 ;
        RECT 7.965 1.265 8.135 1.955 ;
        RECT 13.945 0.765 14.115 1.955 ;
        RECT 21.305 0.765 21.475 1.955 ;
      LAYER met1 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 7.905 1.755 8.195 1.985 ;
        RECT 13.885 1.755 14.175 1.985 ;
        RECT 21.245 1.755 21.535 1.985 ;
        RECT 3.450 1.800 21.390 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 22.080 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 22.080 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 22.270 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 22.080 2.960 ;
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
        RECT 8.885 0.280 9.055 2.295 ;
        RECT 10.265 0.280 10.435 2.295 ;
      LAYER met1 ;
        RECT 8.825 2.095 9.115 2.325 ;
        RECT 10.205 2.095 10.495 2.325 ;
        RECT 8.970 2.140 10.350 2.280 ;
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
      RECT 5.310 1.105 5.480 1.615 ;
      RECT 5.310 1.105 6.190 1.275 ;
      RECT 6.905 0.280 7.075 0.935 ;
      RECT 6.905 1.925 7.075 2.720 ;
      RECT 7.245 0.765 7.415 1.615 ;
      RECT 7.625 0.280 7.795 2.255 ;
      RECT 8.305 0.000 8.475 0.610 ;
      RECT 8.305 1.925 8.475 2.720 ;
      RECT 8.545 0.765 8.715 1.275 ;
      RECT 9.385 0.765 9.555 1.275 ;
      RECT 9.685 0.000 9.855 0.610 ;
      RECT 9.685 1.925 9.855 2.720 ;
      RECT 9.925 0.765 10.095 1.275 ;
      RECT 10.895 0.765 11.065 1.275 ;
      RECT 11.135 0.000 11.305 0.610 ;
      RECT 11.135 1.925 11.305 2.720 ;
      RECT 11.695 0.280 11.865 0.610 ;
      RECT 12.035 0.000 12.205 1.095 ;
      RECT 12.375 0.280 12.545 0.610 ;
      RECT 12.935 0.280 13.105 0.935 ;
      RECT 13.275 0.000 13.445 1.095 ;
      RECT 13.615 0.000 13.785 0.610 ;
      RECT 14.285 0.280 14.455 1.275 ;
      RECT 15.205 0.280 15.375 2.295 ;
      RECT 16.025 0.280 16.195 0.610 ;
      RECT 16.240 1.265 16.410 2.720 ;
      RECT 16.455 0.280 16.625 0.935 ;
      RECT 17.405 0.280 17.575 0.610 ;
      RECT 18.425 0.280 18.595 0.935 ;
      RECT 19.345 0.280 19.515 2.295 ;
      RECT 19.905 0.280 20.075 0.610 ;
      RECT 20.725 0.280 20.895 1.275 ;
      RECT 21.545 0.000 21.715 0.610 ;
      RECT 0.000 -0.085 22.080 0.085 ;
      RECT 0.000 2.635 22.080 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 1.885 1.075 2.175 1.305 ;
      RECT 2.725 1.075 3.015 1.305 ;
      RECT 3.645 1.075 3.935 1.305 ;
      RECT 4.025 1.415 4.315 1.645 ;
      RECT 4.365 0.395 4.655 0.625 ;
      RECT 5.680 1.120 5.820 1.600 ;
      RECT 5.250 1.415 5.540 1.645 ;
      RECT 5.960 1.075 6.250 1.305 ;
      RECT 6.845 0.735 7.135 0.965 ;
      RECT 7.185 1.415 7.475 1.645 ;
      RECT 7.565 1.075 7.855 1.305 ;
      RECT 8.485 1.075 8.775 1.305 ;
      RECT 9.325 1.075 9.615 1.305 ;
      RECT 9.865 1.075 10.155 1.305 ;
      RECT 10.835 1.075 11.125 1.305 ;
      RECT 11.635 0.395 11.925 0.625 ;
      RECT 12.315 0.395 12.605 0.625 ;
      RECT 12.875 0.735 13.165 0.965 ;
      RECT 14.225 1.075 14.515 1.305 ;
      RECT 15.145 2.095 15.435 2.325 ;
      RECT 15.965 0.395 16.255 0.625 ;
      RECT 16.395 0.735 16.685 0.965 ;
      RECT 17.345 0.395 17.635 0.625 ;
      RECT 18.365 0.735 18.655 0.965 ;
      RECT 19.285 2.095 19.575 2.325 ;
      RECT 19.845 0.395 20.135 0.625 ;
      RECT 20.665 1.075 20.955 1.305 ;
      RECT 0.520 1.120 5.750 1.260 ;
      RECT 4.170 1.460 5.395 1.600 ;
      RECT 4.510 0.440 16.110 0.580 ;
      RECT 5.750 1.460 7.330 1.600 ;
      RECT 6.105 1.120 10.980 1.260 ;
      RECT 6.990 0.780 18.510 0.920 ;
      RECT 14.370 1.120 20.810 1.260 ;
      RECT 15.290 2.140 19.430 2.280 ;
      RECT 17.490 0.440 19.990 0.580 ;
  END
END zisabl_and2_4

END LIBRARY
