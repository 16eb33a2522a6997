VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_1
  CLASS CORE ;
  FOREIGN zisabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.720 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.335 0.765 8.505 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.265 0.765 13.435 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.015 0.765 9.185 1.615 ;
        RECT 12.025 0.765 12.195 1.615 ;
      LAYER met1 ;
        RECT 8.955 1.415 9.245 1.645 ;
        RECT 11.965 1.415 12.255 1.645 ;
        RECT 9.100 1.460 12.110 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.065 0.425 10.235 1.095 ;
        RECT 11.345 0.425 11.515 1.095 ;
      LAYER met1 ;
        RECT 10.005 0.395 10.295 0.625 ;
        RECT 11.285 0.395 11.575 0.625 ;
        RECT 10.150 0.440 11.430 0.580 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.265 1.285 1.955 ;
        RECT 4.695 1.265 4.865 1.955 ;
        RECT 7.655 0.765 7.825 1.955 ;
        RECT 13.945 0.765 14.115 1.955 ;
      LAYER met1 ;
        RECT 1.055 1.755 1.345 1.985 ;
        RECT 4.635 1.755 4.925 1.985 ;
        RECT 7.595 1.755 7.885 1.985 ;
        RECT 13.885 1.755 14.175 1.985 ;
        RECT 1.200 1.800 14.030 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.720 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 14.720 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 14.910 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 14.720 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.280 0.365 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.615 0.280 5.785 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.535 0.765 0.705 1.275 ;
      RECT 0.775 0.000 0.945 0.610 ;
      RECT 0.775 1.925 0.945 2.720 ;
      RECT 1.455 0.280 1.625 2.255 ;
      RECT 1.835 0.765 2.005 1.615 ;
      RECT 2.175 0.280 2.345 0.610 ;
      RECT 2.175 1.925 2.345 2.720 ;
      RECT 2.265 1.105 2.435 1.615 ;
      RECT 2.265 1.105 3.145 1.275 ;
      RECT 3.635 0.280 3.805 0.935 ;
      RECT 3.635 1.925 3.805 2.720 ;
      RECT 3.975 0.765 4.145 1.615 ;
      RECT 4.355 0.280 4.525 2.255 ;
      RECT 5.035 0.000 5.205 0.610 ;
      RECT 5.035 1.925 5.205 2.720 ;
      RECT 5.275 0.765 5.445 1.275 ;
      RECT 6.175 0.280 6.345 0.610 ;
      RECT 6.515 0.000 6.685 1.095 ;
      RECT 6.855 0.280 7.025 0.610 ;
      RECT 7.415 0.000 7.585 0.610 ;
      RECT 7.995 0.280 8.165 1.275 ;
      RECT 8.675 0.280 8.845 2.295 ;
      RECT 9.255 0.280 9.425 0.610 ;
      RECT 9.470 1.265 9.640 2.720 ;
      RECT 9.685 0.280 9.855 0.935 ;
      RECT 10.405 0.280 10.575 2.295 ;
      RECT 10.965 0.280 11.135 0.935 ;
      RECT 11.685 0.280 11.855 2.295 ;
      RECT 12.365 0.280 12.535 0.935 ;
      RECT 12.925 0.280 13.095 2.295 ;
      RECT 13.605 0.280 13.775 1.275 ;
      RECT 14.185 0.000 14.355 0.610 ;
      RECT 0.000 -0.085 14.720 0.085 ;
      RECT 0.000 2.635 14.720 2.805 ;
    LAYER met1 ;
      RECT 0.475 1.075 0.765 1.305 ;
      RECT 1.395 1.075 1.685 1.305 ;
      RECT 1.775 1.415 2.065 1.645 ;
      RECT 2.115 0.395 2.405 0.625 ;
      RECT 2.635 1.120 2.775 1.600 ;
      RECT 2.205 1.415 2.495 1.645 ;
      RECT 2.915 1.075 3.205 1.305 ;
      RECT 3.575 0.735 3.865 0.965 ;
      RECT 3.915 1.415 4.205 1.645 ;
      RECT 4.295 1.075 4.585 1.305 ;
      RECT 5.215 1.075 5.505 1.305 ;
      RECT 6.115 0.395 6.405 0.625 ;
      RECT 6.795 0.395 7.085 0.625 ;
      RECT 7.935 1.075 8.225 1.305 ;
      RECT 8.615 2.095 8.905 2.325 ;
      RECT 9.195 0.395 9.485 0.625 ;
      RECT 9.625 0.735 9.915 0.965 ;
      RECT 10.345 2.095 10.635 2.325 ;
      RECT 10.905 0.735 11.195 0.965 ;
      RECT 11.625 2.095 11.915 2.325 ;
      RECT 12.305 0.735 12.595 0.965 ;
      RECT 12.865 2.095 13.155 2.325 ;
      RECT 13.545 1.075 13.835 1.305 ;
      RECT 0.620 1.120 2.705 1.260 ;
      RECT 1.920 1.460 2.350 1.600 ;
      RECT 2.260 0.440 9.340 0.580 ;
      RECT 2.705 1.460 4.060 1.600 ;
      RECT 3.060 1.120 5.360 1.260 ;
      RECT 3.720 0.780 12.450 0.920 ;
      RECT 8.080 1.120 13.690 1.260 ;
      RECT 8.760 2.140 10.490 2.280 ;
      RECT 11.770 2.140 13.010 2.280 ;
  END
END zisabl_and2_1

END LIBRARY
