VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_xnor2_2
  CLASS CORE ;
  FOREIGN zisabl_xnor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 24.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.925 0.900 20.095 1.230 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.685 0.900 22.855 1.230 ;
    END
  END A_N
  PIN B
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
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.900 14.575 1.275 ;
        RECT 15.785 0.900 15.955 1.275 ;
      LAYER met1 ;
        RECT 14.345 1.075 14.635 1.305 ;
        RECT 15.725 1.075 16.015 1.305 ;
        RECT 14.490 1.120 15.870 1.260 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.255 3.075 1.955 ;
        RECT 5.025 1.255 5.195 1.955 ;
        RECT 6.765 1.255 6.935 1.955 ;
        RECT 8.885 1.255 9.055 1.955 ;
        RECT 16.705 1.255 16.875 1.955 ;
        RECT 18.085 1.255 18.255 1.955 ;
        RECT 19.005 1.255 19.175 1.955 ;
        RECT 20.845 0.900 21.015 1.955 ;
        RECT 21.765 0.900 21.935 1.955 ;
        RECT 23.605 1.255 23.775 1.955 ;
      LAYER met1 ;
        RECT 2.845 1.755 3.135 1.985 ;
        RECT 4.965 1.755 5.255 1.985 ;
        RECT 6.705 1.755 6.995 1.985 ;
        RECT 8.825 1.755 9.115 1.985 ;
        RECT 16.645 1.755 16.935 1.985 ;
        RECT 18.025 1.755 18.315 1.985 ;
        RECT 18.945 1.755 19.235 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 21.705 1.755 21.995 1.985 ;
        RECT 23.545 1.755 23.835 1.985 ;
        RECT 0.070 1.800 23.690 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 24.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 24.380 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 24.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 24.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 1.785 0.795 2.295 ;
        RECT 1.985 0.415 2.155 2.295 ;
      LAYER met1 ;
        RECT 0.565 2.095 0.855 2.325 ;
        RECT 1.925 2.095 2.215 2.325 ;
        RECT 0.710 2.140 2.070 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 0.415 9.975 2.295 ;
        RECT 11.165 1.785 11.335 2.295 ;
      LAYER met1 ;
        RECT 9.745 2.095 10.035 2.325 ;
        RECT 11.105 2.095 11.395 2.325 ;
        RECT 9.890 2.140 11.250 2.280 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.105 0.580 1.585 ;
      RECT 0.950 1.105 1.120 1.585 ;
      RECT 1.165 0.000 1.335 0.745 ;
      RECT 1.165 1.785 1.335 2.720 ;
      RECT 1.475 0.900 1.645 1.275 ;
      RECT 2.325 0.900 2.495 1.275 ;
      RECT 2.565 0.000 2.735 0.745 ;
      RECT 2.565 1.785 2.735 2.720 ;
      RECT 3.245 0.415 3.415 2.115 ;
      RECT 3.625 0.900 3.795 1.615 ;
      RECT 3.965 0.415 4.135 0.935 ;
      RECT 3.965 1.785 4.135 2.720 ;
      RECT 4.305 0.900 4.475 1.615 ;
      RECT 4.685 0.415 4.855 2.115 ;
      RECT 5.365 1.785 5.535 2.720 ;
      RECT 5.540 1.105 5.710 1.615 ;
      RECT 5.540 1.105 6.420 1.275 ;
      RECT 6.425 1.785 6.595 2.720 ;
      RECT 7.105 0.415 7.275 2.115 ;
      RECT 7.485 0.900 7.655 1.615 ;
      RECT 7.825 0.415 7.995 0.935 ;
      RECT 7.825 1.785 7.995 2.720 ;
      RECT 8.165 0.900 8.335 1.615 ;
      RECT 8.545 0.415 8.715 2.115 ;
      RECT 9.225 0.000 9.395 0.745 ;
      RECT 9.225 1.785 9.395 2.720 ;
      RECT 9.465 0.900 9.635 1.275 ;
      RECT 10.315 0.900 10.485 1.275 ;
      RECT 10.625 0.000 10.795 0.745 ;
      RECT 10.625 1.785 10.795 2.720 ;
      RECT 10.840 1.105 11.010 1.585 ;
      RECT 11.380 1.105 11.550 1.585 ;
      RECT 11.595 1.785 11.765 2.720 ;
      RECT 11.865 0.415 12.035 0.745 ;
      RECT 12.485 0.415 12.655 1.615 ;
      RECT 13.145 0.415 13.315 2.295 ;
      RECT 13.865 0.415 14.035 0.935 ;
      RECT 14.785 0.415 14.955 1.615 ;
      RECT 15.445 0.415 15.615 2.295 ;
      RECT 16.025 0.415 16.195 0.745 ;
      RECT 16.025 1.785 16.195 2.720 ;
      RECT 17.045 0.415 17.215 2.115 ;
      RECT 17.385 1.255 17.555 2.720 ;
      RECT 17.725 0.415 17.895 2.115 ;
      RECT 18.425 1.785 18.595 2.720 ;
      RECT 19.385 0.415 19.555 2.115 ;
      RECT 20.265 0.415 20.435 1.275 ;
      RECT 21.085 0.000 21.255 0.745 ;
      RECT 22.105 0.415 22.275 1.275 ;
      RECT 23.025 0.415 23.195 2.295 ;
      RECT 23.945 1.785 24.115 2.720 ;
      RECT 0.000 -0.085 24.380 0.085 ;
      RECT 0.000 2.635 24.380 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
      RECT 0.890 1.075 1.180 1.305 ;
      RECT 1.415 1.075 1.705 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 3.185 1.075 3.475 1.305 ;
      RECT 3.565 1.415 3.855 1.645 ;
      RECT 3.905 0.735 4.195 0.965 ;
      RECT 4.245 1.415 4.535 1.645 ;
      RECT 4.625 1.075 4.915 1.305 ;
      RECT 5.910 1.120 6.050 1.600 ;
      RECT 5.480 1.415 5.770 1.645 ;
      RECT 6.190 1.075 6.480 1.305 ;
      RECT 6.305 0.440 6.445 0.920 ;
      RECT 5.845 0.380 6.165 0.640 ;
      RECT 6.585 0.720 6.905 0.980 ;
      RECT 7.045 1.075 7.335 1.305 ;
      RECT 7.425 1.415 7.715 1.645 ;
      RECT 7.765 0.735 8.055 0.965 ;
      RECT 8.105 1.415 8.395 1.645 ;
      RECT 8.485 1.075 8.775 1.305 ;
      RECT 9.405 1.075 9.695 1.305 ;
      RECT 10.255 1.075 10.545 1.305 ;
      RECT 10.780 1.075 11.070 1.305 ;
      RECT 11.320 1.075 11.610 1.305 ;
      RECT 11.805 0.395 12.095 0.625 ;
      RECT 12.425 1.415 12.715 1.645 ;
      RECT 13.085 2.095 13.375 2.325 ;
      RECT 13.805 0.735 14.095 0.965 ;
      RECT 14.725 1.415 15.015 1.645 ;
      RECT 15.385 2.095 15.675 2.325 ;
      RECT 15.965 0.395 16.255 0.625 ;
      RECT 16.985 0.735 17.275 0.965 ;
      RECT 17.665 0.395 17.955 0.625 ;
      RECT 19.325 1.415 19.615 1.645 ;
      RECT 20.205 1.075 20.495 1.305 ;
      RECT 22.045 1.075 22.335 1.305 ;
      RECT 22.965 2.095 23.255 2.325 ;
      RECT 0.495 1.120 5.980 1.260 ;
      RECT 3.710 1.460 5.625 1.600 ;
      RECT 0.070 0.780 6.375 0.920 ;
      RECT 5.980 1.460 8.250 1.600 ;
      RECT 6.335 1.120 11.465 1.260 ;
      RECT 6.375 0.440 17.810 0.580 ;
      RECT 0.070 0.440 6.005 0.580 ;
      RECT 6.745 0.780 17.130 0.920 ;
      RECT 12.570 1.460 19.470 1.600 ;
      RECT 13.230 2.140 23.110 2.280 ;
      RECT 20.350 1.120 22.190 1.260 ;
    LAYER met2 ;
      RECT 5.845 0.380 6.165 0.640 ;
      RECT 6.585 0.720 6.905 0.980 ;
      RECT 6.005 0.440 6.445 0.580 ;
      RECT 6.305 0.440 6.445 0.920 ;
      RECT 6.305 0.780 6.745 0.920 ;
  END
END zisabl_xnor2_2

END LIBRARY
