VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_1
  CLASS CORE ;
  FOREIGN zisabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.480 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 0.765 10.435 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.785 0.765 15.955 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.765 11.355 1.615 ;
        RECT 12.565 0.765 12.735 1.615 ;
      LAYER met1 ;
        RECT 11.125 1.415 11.415 1.645 ;
        RECT 12.505 1.415 12.795 1.645 ;
        RECT 11.270 1.460 12.650 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.485 0.765 13.655 1.615 ;
        RECT 14.405 0.765 14.575 1.615 ;
      LAYER met1 ;
        RECT 13.425 1.415 13.715 1.645 ;
        RECT 14.345 1.415 14.635 1.645 ;
        RECT 13.570 1.460 14.490 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 6.125 1.265 6.295 1.955 ;
        RECT 9.345 0.765 9.515 1.955 ;
        RECT 16.705 0.765 16.875 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 6.065 1.755 6.355 1.985 ;
        RECT 9.285 1.755 9.575 1.985 ;
        RECT 16.645 1.755 16.935 1.985 ;
        RECT 1.610 1.800 16.790 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 17.480 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 17.670 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 17.480 2.960 ;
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
      RECT 8.845 0.000 9.015 0.610 ;
      RECT 9.685 0.280 9.855 1.275 ;
      RECT 10.605 0.280 10.775 2.295 ;
      RECT 11.425 0.280 11.595 0.610 ;
      RECT 11.640 1.265 11.810 2.720 ;
      RECT 11.855 0.280 12.025 0.935 ;
      RECT 12.805 0.280 12.975 0.610 ;
      RECT 13.825 0.280 13.995 0.935 ;
      RECT 14.745 0.280 14.915 2.295 ;
      RECT 15.305 0.280 15.475 0.610 ;
      RECT 16.125 0.280 16.295 1.275 ;
      RECT 16.945 0.000 17.115 0.610 ;
      RECT 0.000 -0.085 17.480 0.085 ;
      RECT 0.000 2.635 17.480 2.805 ;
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
      RECT 9.625 1.075 9.915 1.305 ;
      RECT 10.545 2.095 10.835 2.325 ;
      RECT 11.365 0.395 11.655 0.625 ;
      RECT 11.795 0.735 12.085 0.965 ;
      RECT 12.745 0.395 13.035 0.625 ;
      RECT 13.765 0.735 14.055 0.965 ;
      RECT 14.685 2.095 14.975 2.325 ;
      RECT 15.245 0.395 15.535 0.625 ;
      RECT 16.065 1.075 16.355 1.305 ;
      RECT 1.030 1.120 3.910 1.260 ;
      RECT 2.330 1.460 3.555 1.600 ;
      RECT 2.670 0.440 11.510 0.580 ;
      RECT 3.910 1.460 5.490 1.600 ;
      RECT 4.265 1.120 6.790 1.260 ;
      RECT 5.150 0.780 13.910 0.920 ;
      RECT 9.770 1.120 16.210 1.260 ;
      RECT 10.690 2.140 14.830 2.280 ;
      RECT 12.890 0.440 15.390 0.580 ;
  END
END zisabl_and2_1

END LIBRARY
