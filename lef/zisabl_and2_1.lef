VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_1
  CLASS CORE ;
  FOREIGN zisabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.020 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.345 0.765 9.515 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.765 15.495 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 0.765 10.435 1.615 ;
        RECT 13.945 0.765 14.115 1.615 ;
      LAYER met1 ;
        RECT 10.205 1.415 10.495 1.645 ;
        RECT 13.885 1.415 14.175 1.645 ;
        RECT 10.350 1.460 14.030 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.425 11.815 1.095 ;
        RECT 13.025 0.425 13.195 1.095 ;
      LAYER met1 ;
        RECT 11.585 0.395 11.875 0.625 ;
        RECT 12.965 0.395 13.255 0.625 ;
        RECT 11.730 0.440 13.110 0.580 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 5.205 1.265 5.375 1.955 ;
        RECT 8.425 0.765 8.595 1.955 ;
        RECT 16.245 0.765 16.415 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 5.145 1.755 5.435 1.985 ;
        RECT 8.365 1.755 8.655 1.985 ;
        RECT 16.185 1.755 16.475 1.985 ;
        RECT 1.610 1.800 16.330 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.020 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 17.020 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 17.210 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 17.020 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.280 6.295 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.945 0.765 1.115 1.275 ;
      RECT 1.185 0.000 1.355 0.610 ;
      RECT 1.185 1.925 1.355 2.720 ;
      RECT 1.865 0.280 2.035 2.255 ;
      RECT 2.245 0.765 2.415 1.615 ;
      RECT 2.585 0.280 2.755 0.610 ;
      RECT 2.585 1.925 2.755 2.720 ;
      RECT 2.675 1.105 2.845 1.615 ;
      RECT 2.675 1.105 3.555 1.275 ;
      RECT 4.145 0.280 4.315 0.935 ;
      RECT 4.145 1.925 4.315 2.720 ;
      RECT 4.485 0.765 4.655 1.615 ;
      RECT 4.865 0.280 5.035 2.255 ;
      RECT 5.545 0.000 5.715 0.610 ;
      RECT 5.545 1.925 5.715 2.720 ;
      RECT 5.785 0.765 5.955 1.275 ;
      RECT 6.685 0.280 6.855 0.610 ;
      RECT 7.025 0.000 7.195 1.095 ;
      RECT 7.365 0.280 7.535 0.610 ;
      RECT 7.925 0.000 8.095 0.610 ;
      RECT 8.765 0.280 8.935 1.275 ;
      RECT 9.685 0.280 9.855 2.295 ;
      RECT 10.505 0.280 10.675 0.610 ;
      RECT 10.720 1.265 10.890 2.720 ;
      RECT 10.935 0.280 11.105 0.935 ;
      RECT 11.985 0.280 12.155 2.295 ;
      RECT 12.545 0.280 12.715 0.935 ;
      RECT 13.365 0.280 13.535 2.295 ;
      RECT 14.285 0.280 14.455 0.935 ;
      RECT 14.845 0.280 15.015 2.295 ;
      RECT 15.665 0.280 15.835 1.275 ;
      RECT 16.485 0.000 16.655 0.610 ;
      RECT 0.000 -0.085 17.020 0.085 ;
      RECT 0.000 2.635 17.020 2.805 ;
    LAYER met1 ;
      RECT 0.885 1.075 1.175 1.305 ;
      RECT 1.805 1.075 2.095 1.305 ;
      RECT 2.185 1.415 2.475 1.645 ;
      RECT 2.525 0.395 2.815 0.625 ;
      RECT 3.045 1.120 3.185 1.600 ;
      RECT 2.615 1.415 2.905 1.645 ;
      RECT 3.325 1.075 3.615 1.305 ;
      RECT 4.085 0.735 4.375 0.965 ;
      RECT 4.425 1.415 4.715 1.645 ;
      RECT 4.805 1.075 5.095 1.305 ;
      RECT 5.725 1.075 6.015 1.305 ;
      RECT 6.625 0.395 6.915 0.625 ;
      RECT 7.305 0.395 7.595 0.625 ;
      RECT 8.705 1.075 8.995 1.305 ;
      RECT 9.625 2.095 9.915 2.325 ;
      RECT 10.445 0.395 10.735 0.625 ;
      RECT 10.875 0.735 11.165 0.965 ;
      RECT 11.925 2.095 12.215 2.325 ;
      RECT 12.485 0.735 12.775 0.965 ;
      RECT 13.305 2.095 13.595 2.325 ;
      RECT 14.225 0.735 14.515 0.965 ;
      RECT 14.785 2.095 15.075 2.325 ;
      RECT 15.605 1.075 15.895 1.305 ;
      RECT 1.030 1.120 3.115 1.260 ;
      RECT 2.330 1.460 2.760 1.600 ;
      RECT 2.670 0.440 10.590 0.580 ;
      RECT 3.115 1.460 4.570 1.600 ;
      RECT 3.470 1.120 5.870 1.260 ;
      RECT 4.230 0.780 14.370 0.920 ;
      RECT 8.850 1.120 15.750 1.260 ;
      RECT 9.770 2.140 12.070 2.280 ;
      RECT 13.450 2.140 14.930 2.280 ;
  END
END zisabl_and2_1

END LIBRARY
