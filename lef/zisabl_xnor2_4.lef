VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_xnor2_4
  CLASS CORE ;
  FOREIGN zisabl_xnor2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.460 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.925 0.765 20.095 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.685 0.765 22.855 1.095 ;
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
        RECT 16.705 0.765 16.875 1.615 ;
      LAYER met1 ;
        RECT 15.265 1.415 15.555 1.645 ;
        RECT 16.645 1.415 16.935 1.645 ;
        RECT 15.410 1.460 16.790 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.265 3.535 1.955 ;
        RECT 8.885 1.265 9.055 1.955 ;
        RECT 20.845 0.765 21.015 1.955 ;
        RECT 21.765 0.765 21.935 1.955 ;
      LAYER met1 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 8.825 1.755 9.115 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 21.705 1.755 21.995 1.985 ;
        RECT 0.070 1.800 21.850 1.940 ;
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
        RECT 9.805 0.280 9.975 2.295 ;
        RECT 11.185 0.280 11.355 2.295 ;
      LAYER met1 ;
        RECT 9.745 2.095 10.035 2.325 ;
        RECT 11.125 2.095 11.415 2.325 ;
        RECT 9.890 2.140 11.270 2.280 ;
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
      RECT 4.425 0.280 4.595 0.935 ;
      RECT 4.425 1.925 4.595 2.720 ;
      RECT 5.770 1.105 5.940 1.615 ;
      RECT 5.770 1.105 6.650 1.275 ;
      RECT 7.825 0.280 7.995 0.935 ;
      RECT 7.825 1.925 7.995 2.720 ;
      RECT 8.165 0.765 8.335 1.615 ;
      RECT 8.545 0.280 8.715 2.255 ;
      RECT 9.225 0.000 9.395 0.610 ;
      RECT 9.225 1.925 9.395 2.720 ;
      RECT 9.465 0.765 9.635 1.275 ;
      RECT 10.305 0.765 10.475 1.275 ;
      RECT 10.605 0.000 10.775 0.610 ;
      RECT 10.605 1.925 10.775 2.720 ;
      RECT 10.845 0.765 11.015 1.275 ;
      RECT 11.815 0.765 11.985 1.275 ;
      RECT 12.055 0.000 12.225 0.610 ;
      RECT 12.055 1.925 12.225 2.720 ;
      RECT 12.645 0.280 12.815 1.275 ;
      RECT 13.365 0.280 13.535 0.935 ;
      RECT 13.705 0.000 13.875 1.095 ;
      RECT 14.045 0.280 14.215 0.610 ;
      RECT 14.745 0.280 14.915 2.295 ;
      RECT 15.665 0.280 15.835 0.935 ;
      RECT 16.005 0.000 16.175 1.095 ;
      RECT 16.345 0.280 16.515 0.610 ;
      RECT 17.085 0.280 17.255 1.275 ;
      RECT 17.645 0.000 17.815 0.610 ;
      RECT 17.985 0.000 18.155 1.095 ;
      RECT 18.325 0.280 18.495 0.610 ;
      RECT 18.540 1.265 18.710 2.720 ;
      RECT 18.755 0.280 18.925 0.935 ;
      RECT 19.585 0.280 19.755 2.295 ;
      RECT 20.265 0.280 20.435 1.615 ;
      RECT 21.085 0.000 21.255 0.610 ;
      RECT 22.145 0.280 22.315 1.615 ;
      RECT 23.025 0.280 23.195 1.275 ;
      RECT 0.000 -0.085 23.460 0.085 ;
      RECT 0.000 2.635 23.460 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 1.885 1.075 2.175 1.305 ;
      RECT 2.725 1.075 3.015 1.305 ;
      RECT 3.645 1.075 3.935 1.305 ;
      RECT 4.025 1.415 4.315 1.645 ;
      RECT 4.365 0.735 4.655 0.965 ;
      RECT 6.140 1.120 6.280 1.600 ;
      RECT 5.710 1.415 6.000 1.645 ;
      RECT 6.420 1.075 6.710 1.305 ;
      RECT 6.535 0.440 6.675 0.920 ;
      RECT 6.075 0.380 6.395 0.640 ;
      RECT 6.815 0.720 7.135 0.980 ;
      RECT 7.765 0.735 8.055 0.965 ;
      RECT 8.105 1.415 8.395 1.645 ;
      RECT 8.485 1.075 8.775 1.305 ;
      RECT 9.405 1.075 9.695 1.305 ;
      RECT 10.245 1.075 10.535 1.305 ;
      RECT 10.785 1.075 11.075 1.305 ;
      RECT 11.755 1.075 12.045 1.305 ;
      RECT 12.585 1.075 12.875 1.305 ;
      RECT 13.305 0.735 13.595 0.965 ;
      RECT 13.985 0.395 14.275 0.625 ;
      RECT 14.685 2.095 14.975 2.325 ;
      RECT 15.605 0.735 15.895 0.965 ;
      RECT 16.285 0.395 16.575 0.625 ;
      RECT 17.025 1.075 17.315 1.305 ;
      RECT 18.265 0.395 18.555 0.625 ;
      RECT 18.695 0.735 18.985 0.965 ;
      RECT 19.525 2.095 19.815 2.325 ;
      RECT 20.205 1.415 20.495 1.645 ;
      RECT 22.085 1.415 22.375 1.645 ;
      RECT 22.965 1.075 23.255 1.305 ;
      RECT 0.520 1.120 6.210 1.260 ;
      RECT 4.170 1.460 5.855 1.600 ;
      RECT 0.070 0.780 6.605 0.920 ;
      RECT 6.210 1.460 8.250 1.600 ;
      RECT 6.565 1.120 11.900 1.260 ;
      RECT 6.605 0.440 18.410 0.580 ;
      RECT 0.070 0.440 6.235 0.580 ;
      RECT 6.975 0.780 18.840 0.920 ;
      RECT 12.730 1.120 23.110 1.260 ;
      RECT 14.830 2.140 19.670 2.280 ;
      RECT 20.350 1.460 22.230 1.600 ;
    LAYER met2 ;
      RECT 6.075 0.380 6.395 0.640 ;
      RECT 6.815 0.720 7.135 0.980 ;
      RECT 6.235 0.440 6.675 0.580 ;
      RECT 6.535 0.440 6.675 0.920 ;
      RECT 6.535 0.780 6.975 0.920 ;
  END
END zisabl_xnor2_4

END LIBRARY
