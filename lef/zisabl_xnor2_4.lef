VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_xnor2_4
  CLASS CORE ;
  FOREIGN zisabl_xnor2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.140 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.685 0.900 22.855 1.230 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 25.445 0.900 25.615 1.230 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.865 0.900 15.035 1.275 ;
        RECT 16.245 0.900 16.415 1.275 ;
      LAYER met1 ;
        RECT 14.805 1.075 15.095 1.305 ;
        RECT 16.185 1.075 16.475 1.305 ;
        RECT 14.950 1.120 16.330 1.260 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.165 0.900 17.335 1.275 ;
        RECT 18.545 0.900 18.715 1.275 ;
      LAYER met1 ;
        RECT 17.105 1.075 17.395 1.305 ;
        RECT 18.485 1.075 18.775 1.305 ;
        RECT 17.250 1.120 18.630 1.260 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.255 4.455 1.955 ;
        RECT 6.405 1.255 6.575 1.955 ;
        RECT 8.145 1.255 8.315 1.955 ;
        RECT 10.265 1.255 10.435 1.955 ;
        RECT 19.465 1.255 19.635 1.955 ;
        RECT 20.845 1.255 21.015 1.955 ;
        RECT 21.765 1.255 21.935 1.955 ;
        RECT 23.605 0.900 23.775 1.955 ;
        RECT 24.525 0.900 24.695 1.955 ;
        RECT 26.365 1.255 26.535 1.955 ;
      LAYER met1 ;
        RECT 4.225 1.755 4.515 1.985 ;
        RECT 6.345 1.755 6.635 1.985 ;
        RECT 8.085 1.755 8.375 1.985 ;
        RECT 10.205 1.755 10.495 1.985 ;
        RECT 19.405 1.755 19.695 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 21.705 1.755 21.995 1.985 ;
        RECT 23.545 1.755 23.835 1.985 ;
        RECT 24.465 1.755 24.755 1.985 ;
        RECT 26.305 1.755 26.595 1.985 ;
        RECT 0.070 1.800 26.450 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 27.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 27.140 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 27.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 27.140 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 1.785 0.795 2.295 ;
        RECT 1.815 0.415 1.985 2.295 ;
        RECT 3.365 0.415 3.535 2.295 ;
      LAYER met1 ;
        RECT 0.565 2.095 0.855 2.325 ;
        RECT 1.755 2.095 2.045 2.325 ;
        RECT 3.305 2.095 3.595 2.325 ;
        RECT 0.710 2.140 3.450 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.415 11.355 2.295 ;
        RECT 12.735 0.415 12.905 2.295 ;
        RECT 13.925 1.785 14.095 2.295 ;
      LAYER met1 ;
        RECT 11.125 2.095 11.415 2.325 ;
        RECT 12.675 2.095 12.965 2.325 ;
        RECT 13.865 2.095 14.155 2.325 ;
        RECT 11.270 2.140 14.010 2.280 ;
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
      RECT 2.155 0.900 2.325 1.275 ;
      RECT 2.395 0.000 2.565 0.745 ;
      RECT 2.395 1.785 2.565 2.720 ;
      RECT 2.695 0.900 2.865 1.275 ;
      RECT 3.705 0.900 3.875 1.275 ;
      RECT 3.945 0.000 4.115 0.745 ;
      RECT 3.945 1.785 4.115 2.720 ;
      RECT 4.625 0.415 4.795 2.115 ;
      RECT 5.005 0.900 5.175 1.615 ;
      RECT 5.345 0.415 5.515 0.935 ;
      RECT 5.345 1.785 5.515 2.720 ;
      RECT 5.685 0.900 5.855 1.615 ;
      RECT 6.065 0.415 6.235 2.115 ;
      RECT 6.745 1.785 6.915 2.720 ;
      RECT 6.920 1.105 7.090 1.615 ;
      RECT 6.920 1.105 7.800 1.275 ;
      RECT 7.805 1.785 7.975 2.720 ;
      RECT 8.485 0.415 8.655 2.115 ;
      RECT 8.865 0.900 9.035 1.615 ;
      RECT 9.205 0.415 9.375 0.935 ;
      RECT 9.205 1.785 9.375 2.720 ;
      RECT 9.545 0.900 9.715 1.615 ;
      RECT 9.925 0.415 10.095 2.115 ;
      RECT 10.605 0.000 10.775 0.745 ;
      RECT 10.605 1.785 10.775 2.720 ;
      RECT 10.845 0.900 11.015 1.275 ;
      RECT 11.855 0.900 12.025 1.275 ;
      RECT 12.155 0.000 12.325 0.745 ;
      RECT 12.155 1.785 12.325 2.720 ;
      RECT 12.395 0.900 12.565 1.275 ;
      RECT 13.075 0.900 13.245 1.275 ;
      RECT 13.385 0.000 13.555 0.745 ;
      RECT 13.385 1.785 13.555 2.720 ;
      RECT 13.600 1.105 13.770 1.585 ;
      RECT 14.140 1.105 14.310 1.585 ;
      RECT 14.355 1.785 14.525 2.720 ;
      RECT 14.625 0.415 14.795 0.745 ;
      RECT 15.245 0.415 15.415 1.615 ;
      RECT 15.905 0.415 16.075 2.295 ;
      RECT 16.625 0.415 16.795 0.935 ;
      RECT 17.545 0.415 17.715 1.615 ;
      RECT 18.205 0.415 18.375 2.295 ;
      RECT 18.785 0.415 18.955 0.745 ;
      RECT 18.785 1.785 18.955 2.720 ;
      RECT 19.805 0.415 19.975 2.115 ;
      RECT 20.145 1.255 20.315 2.720 ;
      RECT 20.485 0.415 20.655 2.115 ;
      RECT 21.185 1.785 21.355 2.720 ;
      RECT 22.145 0.415 22.315 2.115 ;
      RECT 23.025 0.415 23.195 1.275 ;
      RECT 23.845 0.000 24.015 0.745 ;
      RECT 24.865 0.415 25.035 1.275 ;
      RECT 25.785 0.415 25.955 2.295 ;
      RECT 26.705 1.785 26.875 2.720 ;
      RECT 0.000 -0.085 27.140 0.085 ;
      RECT 0.000 2.635 27.140 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
      RECT 0.890 1.075 1.180 1.305 ;
      RECT 1.415 1.075 1.705 1.305 ;
      RECT 2.095 1.075 2.385 1.305 ;
      RECT 2.635 1.075 2.925 1.305 ;
      RECT 3.645 1.075 3.935 1.305 ;
      RECT 4.565 1.075 4.855 1.305 ;
      RECT 4.945 1.415 5.235 1.645 ;
      RECT 5.285 0.735 5.575 0.965 ;
      RECT 5.625 1.415 5.915 1.645 ;
      RECT 6.005 1.075 6.295 1.305 ;
      RECT 7.290 1.120 7.430 1.600 ;
      RECT 6.860 1.415 7.150 1.645 ;
      RECT 7.570 1.075 7.860 1.305 ;
      RECT 7.685 0.440 7.825 0.920 ;
      RECT 7.225 0.380 7.545 0.640 ;
      RECT 7.965 0.720 8.285 0.980 ;
      RECT 8.425 1.075 8.715 1.305 ;
      RECT 8.805 1.415 9.095 1.645 ;
      RECT 9.145 0.735 9.435 0.965 ;
      RECT 9.485 1.415 9.775 1.645 ;
      RECT 9.865 1.075 10.155 1.305 ;
      RECT 10.785 1.075 11.075 1.305 ;
      RECT 11.795 1.075 12.085 1.305 ;
      RECT 12.335 1.075 12.625 1.305 ;
      RECT 13.015 1.075 13.305 1.305 ;
      RECT 13.540 1.075 13.830 1.305 ;
      RECT 14.080 1.075 14.370 1.305 ;
      RECT 14.565 0.395 14.855 0.625 ;
      RECT 15.185 1.415 15.475 1.645 ;
      RECT 15.845 2.095 16.135 2.325 ;
      RECT 16.565 0.735 16.855 0.965 ;
      RECT 17.485 1.415 17.775 1.645 ;
      RECT 18.145 2.095 18.435 2.325 ;
      RECT 18.725 0.395 19.015 0.625 ;
      RECT 19.745 0.735 20.035 0.965 ;
      RECT 20.425 0.395 20.715 0.625 ;
      RECT 22.085 1.415 22.375 1.645 ;
      RECT 22.965 1.075 23.255 1.305 ;
      RECT 24.805 1.075 25.095 1.305 ;
      RECT 25.725 2.095 26.015 2.325 ;
      RECT 0.495 1.120 7.360 1.260 ;
      RECT 5.090 1.460 7.005 1.600 ;
      RECT 0.070 0.780 7.755 0.920 ;
      RECT 7.360 1.460 9.630 1.600 ;
      RECT 7.715 1.120 14.225 1.260 ;
      RECT 7.755 0.440 20.570 0.580 ;
      RECT 0.070 0.440 7.385 0.580 ;
      RECT 8.125 0.780 19.890 0.920 ;
      RECT 15.330 1.460 22.230 1.600 ;
      RECT 15.990 2.140 25.870 2.280 ;
      RECT 23.110 1.120 24.950 1.260 ;
    LAYER met2 ;
      RECT 7.225 0.380 7.545 0.640 ;
      RECT 7.965 0.720 8.285 0.980 ;
      RECT 7.385 0.440 7.825 0.580 ;
      RECT 7.685 0.440 7.825 0.920 ;
      RECT 7.685 0.780 8.125 0.920 ;
  END
END zisabl_xnor2_4

END LIBRARY
