# LEF written by Magic on Tue Mar  4 09:12:45 2025, host runner-17
VERSION 5.7 ; # /home/runner/aster
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO mirror_ds
  CLASS BLOCK ;
  FOREIGN mirror_ds ;
  ORIGIN 1.625 1.625 ;
  SIZE 43.260 BY 10.020 ;
  PIN ref
    PORT
      LAYER met3 ;
        RECT 37.210 0.300 37.610 6.470 ;
    END
  END ref
  PIN out
    PORT
      LAYER met3 ;
        RECT 37.910 0.300 38.310 6.470 ;
    END
  END out
  PIN s
    PORT
      LAYER met3 ;
        RECT 38.610 0.300 39.010 6.470 ;
    END
  END s
  PIN b
    PORT
      LAYER met3 ;
        RECT 39.310 -1.440 39.710 6.470 ;
    END
  END b
  OBS
      LAYER met2 ;
        RECT 0.000 0.400 40.010 6.370 ;
  END
END mirror_ds
END LIBRARY
