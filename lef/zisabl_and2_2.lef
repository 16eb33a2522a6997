VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_2
  CLASS CORE ;
  FOREIGN zisabl_and2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.400 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.725 0.765 10.895 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.705 0.765 16.875 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.765 11.815 1.615 ;
        RECT 15.325 0.765 15.495 1.615 ;
      LAYER met1 ;
        RECT 11.585 1.415 11.875 1.645 ;
        RECT 15.265 1.415 15.555 1.645 ;
        RECT 11.730 1.460 15.410 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.025 0.425 13.195 1.095 ;
        RECT 14.405 0.425 14.575 1.095 ;
      LAYER met1 ;
        RECT 12.965 0.395 13.255 0.625 ;
        RECT 14.345 0.395 14.635 0.625 ;
        RECT 13.110 0.440 14.490 0.580 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.265 2.155 1.955 ;
        RECT 5.665 1.265 5.835 1.955 ;
        RECT 9.805 0.765 9.975 1.955 ;
        RECT 17.625 0.765 17.795 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 5.605 1.755 5.895 1.985 ;
        RECT 9.745 1.755 10.035 1.985 ;
        RECT 17.565 1.755 17.855 1.985 ;
        RECT 2.070 1.800 17.710 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 18.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 18.400 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 18.590 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 18.400 2.960 ;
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
        RECT 6.585 0.280 6.755 2.255 ;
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
      RECT 3.135 1.105 3.305 1.615 ;
      RECT 3.135 1.105 4.015 1.275 ;
      RECT 4.605 0.280 4.775 0.935 ;
      RECT 4.605 1.925 4.775 2.720 ;
      RECT 4.945 0.765 5.115 1.615 ;
      RECT 5.325 0.280 5.495 2.255 ;
      RECT 6.005 0.000 6.175 0.610 ;
      RECT 6.005 1.925 6.175 2.720 ;
      RECT 6.245 0.765 6.415 1.275 ;
      RECT 7.215 0.765 7.385 1.275 ;
      RECT 7.455 0.000 7.625 0.610 ;
      RECT 7.455 1.925 7.625 2.720 ;
      RECT 8.015 0.280 8.185 0.610 ;
      RECT 8.355 0.000 8.525 1.095 ;
      RECT 8.695 0.280 8.865 0.610 ;
      RECT 9.255 0.000 9.425 0.610 ;
      RECT 10.145 0.280 10.315 1.275 ;
      RECT 11.065 0.280 11.235 2.295 ;
      RECT 11.885 0.280 12.055 0.610 ;
      RECT 12.100 1.265 12.270 2.720 ;
      RECT 12.315 0.280 12.485 0.935 ;
      RECT 13.365 0.280 13.535 2.295 ;
      RECT 13.925 0.280 14.095 0.935 ;
      RECT 14.745 0.280 14.915 2.295 ;
      RECT 15.665 0.280 15.835 0.935 ;
      RECT 16.225 0.280 16.395 2.295 ;
      RECT 17.045 0.280 17.215 1.275 ;
      RECT 17.865 0.000 18.035 0.610 ;
      RECT 0.000 -0.085 18.400 0.085 ;
      RECT 0.000 2.635 18.400 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 2.645 1.415 2.935 1.645 ;
      RECT 2.985 0.395 3.275 0.625 ;
      RECT 3.505 1.120 3.645 1.600 ;
      RECT 3.075 1.415 3.365 1.645 ;
      RECT 3.785 1.075 4.075 1.305 ;
      RECT 4.545 0.735 4.835 0.965 ;
      RECT 4.885 1.415 5.175 1.645 ;
      RECT 5.265 1.075 5.555 1.305 ;
      RECT 6.185 1.075 6.475 1.305 ;
      RECT 7.155 1.075 7.445 1.305 ;
      RECT 7.955 0.395 8.245 0.625 ;
      RECT 8.635 0.395 8.925 0.625 ;
      RECT 10.085 1.075 10.375 1.305 ;
      RECT 11.005 2.095 11.295 2.325 ;
      RECT 11.825 0.395 12.115 0.625 ;
      RECT 12.255 0.735 12.545 0.965 ;
      RECT 13.305 2.095 13.595 2.325 ;
      RECT 13.865 0.735 14.155 0.965 ;
      RECT 14.685 2.095 14.975 2.325 ;
      RECT 15.605 0.735 15.895 0.965 ;
      RECT 16.165 2.095 16.455 2.325 ;
      RECT 16.985 1.075 17.275 1.305 ;
      RECT 0.520 1.120 3.575 1.260 ;
      RECT 2.790 1.460 3.220 1.600 ;
      RECT 3.130 0.440 11.970 0.580 ;
      RECT 3.575 1.460 5.030 1.600 ;
      RECT 3.930 1.120 7.300 1.260 ;
      RECT 4.690 0.780 15.750 0.920 ;
      RECT 10.230 1.120 17.130 1.260 ;
      RECT 11.150 2.140 13.450 2.280 ;
      RECT 14.830 2.140 16.310 2.280 ;
  END
END zisabl_and2_2

END LIBRARY
