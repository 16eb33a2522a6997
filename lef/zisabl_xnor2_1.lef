VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_xnor2_1
  CLASS CORE ;
  FOREIGN zisabl_xnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.080 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.625 0.900 17.795 1.230 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.385 0.900 20.555 1.230 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 0.900 9.975 1.275 ;
        RECT 11.185 0.900 11.355 1.275 ;
      LAYER met1 ;
        RECT 9.745 1.075 10.035 1.305 ;
        RECT 11.125 1.075 11.415 1.305 ;
        RECT 9.890 1.120 11.270 1.260 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.900 12.275 1.275 ;
        RECT 13.485 0.900 13.655 1.275 ;
      LAYER met1 ;
        RECT 12.045 1.075 12.335 1.305 ;
        RECT 13.425 1.075 13.715 1.305 ;
        RECT 12.190 1.120 13.570 1.260 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.255 2.155 1.955 ;
        RECT 7.505 1.255 7.675 1.955 ;
        RECT 14.405 1.255 14.575 1.955 ;
        RECT 15.785 1.255 15.955 1.955 ;
        RECT 16.705 1.255 16.875 1.955 ;
        RECT 18.545 0.900 18.715 1.955 ;
        RECT 19.465 0.900 19.635 1.955 ;
        RECT 21.305 1.255 21.475 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 14.345 1.755 14.635 1.985 ;
        RECT 15.725 1.755 16.015 1.985 ;
        RECT 16.645 1.755 16.935 1.985 ;
        RECT 18.485 1.755 18.775 1.985 ;
        RECT 19.405 1.755 19.695 1.985 ;
        RECT 21.245 1.755 21.535 1.985 ;
        RECT 0.070 1.800 21.390 1.940 ;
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
        RECT 1.065 0.415 1.235 2.115 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.415 8.595 2.115 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.105 0.580 1.585 ;
      RECT 1.405 0.900 1.575 1.275 ;
      RECT 1.645 0.000 1.815 0.745 ;
      RECT 1.645 1.785 1.815 2.720 ;
      RECT 2.325 0.415 2.495 2.115 ;
      RECT 2.705 0.900 2.875 1.615 ;
      RECT 3.045 0.415 3.215 0.935 ;
      RECT 3.045 1.785 3.215 2.720 ;
      RECT 4.390 1.105 4.560 1.615 ;
      RECT 4.390 1.105 5.270 1.275 ;
      RECT 6.445 0.415 6.615 0.935 ;
      RECT 6.445 1.785 6.615 2.720 ;
      RECT 6.785 0.900 6.955 1.615 ;
      RECT 7.165 0.415 7.335 2.115 ;
      RECT 7.845 0.000 8.015 0.745 ;
      RECT 7.845 1.785 8.015 2.720 ;
      RECT 8.085 0.900 8.255 1.275 ;
      RECT 9.080 1.105 9.250 1.585 ;
      RECT 9.295 1.785 9.465 2.720 ;
      RECT 9.565 0.415 9.735 0.745 ;
      RECT 10.185 0.415 10.355 1.615 ;
      RECT 10.845 0.415 11.015 2.295 ;
      RECT 11.565 0.415 11.735 0.935 ;
      RECT 12.485 0.415 12.655 1.615 ;
      RECT 13.145 0.415 13.315 2.295 ;
      RECT 13.725 0.415 13.895 0.745 ;
      RECT 13.725 1.785 13.895 2.720 ;
      RECT 14.745 0.415 14.915 2.115 ;
      RECT 15.085 1.255 15.255 2.720 ;
      RECT 15.425 0.415 15.595 2.115 ;
      RECT 16.125 1.785 16.295 2.720 ;
      RECT 17.085 0.415 17.255 2.115 ;
      RECT 17.965 0.415 18.135 1.275 ;
      RECT 18.785 0.000 18.955 0.745 ;
      RECT 19.805 0.415 19.975 1.275 ;
      RECT 20.725 0.415 20.895 2.295 ;
      RECT 21.645 1.785 21.815 2.720 ;
      RECT 0.000 -0.085 22.080 0.085 ;
      RECT 0.000 2.635 22.080 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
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
      RECT 9.020 1.075 9.310 1.305 ;
      RECT 9.505 0.395 9.795 0.625 ;
      RECT 10.125 1.415 10.415 1.645 ;
      RECT 10.785 2.095 11.075 2.325 ;
      RECT 11.505 0.735 11.795 0.965 ;
      RECT 12.425 1.415 12.715 1.645 ;
      RECT 13.085 2.095 13.375 2.325 ;
      RECT 13.665 0.395 13.955 0.625 ;
      RECT 14.685 0.735 14.975 0.965 ;
      RECT 15.365 0.395 15.655 0.625 ;
      RECT 17.025 1.415 17.315 1.645 ;
      RECT 17.905 1.075 18.195 1.305 ;
      RECT 19.745 1.075 20.035 1.305 ;
      RECT 20.665 2.095 20.955 2.325 ;
      RECT 0.495 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.165 1.260 ;
      RECT 5.225 0.440 15.510 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 5.595 0.780 14.830 0.920 ;
      RECT 10.270 1.460 17.170 1.600 ;
      RECT 10.930 2.140 20.810 2.280 ;
      RECT 18.050 1.120 19.890 1.260 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
  END
END zisabl_xnor2_1

END LIBRARY
