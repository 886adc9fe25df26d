VERSION 5.8 ;
MACRO tiny
    CLASS BLOCK ;
    FOREIGN tiny 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2 BY 1 ;
    PIN A
        DIRECTION INOUT ;
        PORT
            LAYER met1 ;
                RECT 0.1 0.1 0.5 0.9 ;
        END
    END A
    PIN B
        DIRECTION INOUT ;
        PORT
            LAYER met1 ;
                RECT 1.5 0.1 1.9 0.9 ;
        END
    END B
    OBS
        LAYER li1 ;
            RECT 0.1 0.1 1.9 0.9 ;
    END
END tiny
END LIBRARY
