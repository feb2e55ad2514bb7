VERSION 5.7 ;
MACRO other
  SIZE 5.000 BY 5.000 ;
  PIN a
    PORT
      LAYER met2 ;
        RECT 10.000 10.000 11.000 11.000 ;
    END
  END a
END other
MACRO box
  CLASS BLOCK ;
  ORIGIN 10.000 20.000 ;
  SIZE 40.000 BY 30.000 ;
  PIN a
    PORT
      LAYER met2 ;
        RECT -10.000 -5.000 -9.000 -4.000 ;
    END
  END a
  PIN b
    PORT
      LAYER met3 ;
        RECT 20.000 0.000 22.000 1.000 ;
        RECT 29.000 0.000 30.000 1.000 ;
    END
  END b
  PIN vdd
    PORT
      LAYER met3 ;
        RECT -10.000 8.000 30.000 10.000 ;
      LAYER met5 ;
        RECT -10.000 6.000 30.000 10.000 ;
    END
  END vdd
  PIN vss
    PORT
      LAYER met4 ;
        RECT -10.000 -20.000 30.000 -18.000 ;
    END
  END vss
  OBS
      LAYER met1 ;
        RECT -10.000 -20.000 30.000 10.000 ;
      LAYER met2 ;
        RECT -10.000 -20.000 30.000 -5.280 ;
        RECT -10.000 -3.720 30.000 10.000 ;
        RECT -8.720 -5.280 30.000 -3.720 ;
      LAYER met3 ;
        RECT -10.000 -20.000 30.000 -0.400 ;
        RECT -10.000 1.400 30.000 7.600 ;
        RECT -10.000 -0.400 19.600 1.400 ;
        RECT 22.400 -0.400 28.600 1.400 ;
      LAYER met4 ;
        RECT -10.000 -18.000 30.000 10.000 ;
  END
END box
END LIBRARY
