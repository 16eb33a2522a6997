VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_1
  CLASS CORE ;
  FOREIGN zisabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.940 BY 2.720 ;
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
        RECT 16.245 0.765 16.415 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.645 0.765 11.815 1.615 ;
        RECT 13.025 0.765 13.195 1.615 ;
      LAYER met1 ;
        RECT 11.585 1.415 11.875 1.645 ;
        RECT 12.965 1.415 13.255 1.645 ;
        RECT 11.730 1.460 13.110 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.945 0.765 14.115 1.615 ;
        RECT 14.865 0.765 15.035 1.615 ;
      LAYER met1 ;
        RECT 13.885 1.415 14.175 1.645 ;
        RECT 14.805 1.415 15.095 1.645 ;
        RECT 14.030 1.460 14.950 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 6.125 1.265 6.295 1.955 ;
        RECT 9.805 0.765 9.975 1.955 ;
        RECT 17.165 0.765 17.335 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 6.065 1.755 6.355 1.985 ;
        RECT 9.745 1.755 10.035 1.985 ;
        RECT 17.105 1.755 17.395 1.985 ;
        RECT 1.610 1.800 17.250 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.940 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 17.940 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 18.130 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 17.940 2.960 ;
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
        RECT 7.045 0.280 7.215 2.255 ;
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
      RECT 3.470 1.105 3.640 1.615 ;
      RECT 3.470 1.105 4.350 1.275 ;
      RECT 5.065 0.280 5.235 0.935 ;
      RECT 5.065 1.925 5.235 2.720 ;
      RECT 5.405 0.765 5.575 1.615 ;
      RECT 5.785 0.280 5.955 2.255 ;
      RECT 6.465 0.000 6.635 0.610 ;
      RECT 6.465 1.925 6.635 2.720 ;
      RECT 6.705 0.765 6.875 1.275 ;
      RECT 7.605 0.280 7.775 0.610 ;
      RECT 7.945 0.000 8.115 1.095 ;
      RECT 8.285 0.280 8.455 0.610 ;
      RECT 8.845 0.280 9.015 0.935 ;
      RECT 9.185 0.000 9.355 1.095 ;
      RECT 9.525 0.000 9.695 0.610 ;
      RECT 10.145 0.280 10.315 1.275 ;
      RECT 11.065 0.280 11.235 2.295 ;
      RECT 11.885 0.280 12.055 0.610 ;
      RECT 12.100 1.265 12.270 2.720 ;
      RECT 12.315 0.280 12.485 0.935 ;
      RECT 13.265 0.280 13.435 0.610 ;
      RECT 14.285 0.280 14.455 0.935 ;
      RECT 15.205 0.280 15.375 2.295 ;
      RECT 15.765 0.280 15.935 0.610 ;
      RECT 16.585 0.280 16.755 1.275 ;
      RECT 17.405 0.000 17.575 0.610 ;
      RECT 0.000 -0.085 17.940 0.085 ;
      RECT 0.000 2.635 17.940 2.805 ;
    LAYER met1 ;
      RECT 0.885 1.075 1.175 1.305 ;
      RECT 1.805 1.075 2.095 1.305 ;
      RECT 2.185 1.415 2.475 1.645 ;
      RECT 2.525 0.395 2.815 0.625 ;
      RECT 3.840 1.120 3.980 1.600 ;
      RECT 3.410 1.415 3.700 1.645 ;
      RECT 4.120 1.075 4.410 1.305 ;
      RECT 5.005 0.735 5.295 0.965 ;
      RECT 5.345 1.415 5.635 1.645 ;
      RECT 5.725 1.075 6.015 1.305 ;
      RECT 6.645 1.075 6.935 1.305 ;
      RECT 7.545 0.395 7.835 0.625 ;
      RECT 8.225 0.395 8.515 0.625 ;
      RECT 8.785 0.735 9.075 0.965 ;
      RECT 10.085 1.075 10.375 1.305 ;
      RECT 11.005 2.095 11.295 2.325 ;
      RECT 11.825 0.395 12.115 0.625 ;
      RECT 12.255 0.735 12.545 0.965 ;
      RECT 13.205 0.395 13.495 0.625 ;
      RECT 14.225 0.735 14.515 0.965 ;
      RECT 15.145 2.095 15.435 2.325 ;
      RECT 15.705 0.395 15.995 0.625 ;
      RECT 16.525 1.075 16.815 1.305 ;
      RECT 1.030 1.120 3.910 1.260 ;
      RECT 2.330 1.460 3.555 1.600 ;
      RECT 2.670 0.440 11.970 0.580 ;
      RECT 3.910 1.460 5.490 1.600 ;
      RECT 4.265 1.120 6.790 1.260 ;
      RECT 5.150 0.780 14.370 0.920 ;
      RECT 10.230 1.120 16.670 1.260 ;
      RECT 11.150 2.140 15.290 2.280 ;
      RECT 13.350 0.440 15.850 0.580 ;
  END
END zisabl_and2_1

END LIBRARY
