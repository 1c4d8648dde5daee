VERSION 5.8 ;
MACRO pcma
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 136.225 BY 42.94 ;
    PIN INJCT
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 134.465 0 134.665 0.33 ;
        END
    END INJCT
    PIN BIAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.74 0 0.94 0.33 ;
        END
    END BIAS
    PIN SEL1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 1.625 42.61 1.825 42.94 ;
        END
    END SEL1
    PIN SEL2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 9.005 42.61 9.205 42.94 ;
        END
    END SEL2
    PIN SEL3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 16.385 42.61 16.585 42.94 ;
        END
    END SEL3
    PIN SEL4
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 23.765 42.61 23.965 42.94 ;
        END
    END SEL4
    PIN SEL5
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 45.495 42.61 45.695 42.94 ;
        END
    END SEL5
    PIN SEL6
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 72.555 42.61 72.755 42.94 ;
        END
    END SEL6
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 6.135 42.61 6.335 42.94 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0.03 1.23 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.03 0.33 42.91 ;
            RECT 0.03 0.03 136.195 0.33 ;
            RECT 0.03 42.61 136.195 42.91 ;
            RECT 1.75 0.68 1.96 3.01 ;
            RECT 1.75 2.75 12.34 3.01 ;
            RECT 1.75 3.41 1.96 6.19 ;
            RECT 1.75 5.93 12.34 6.19 ;
            RECT 1.75 6.81 1.96 10 ;
            RECT 1.75 9.74 12.34 10 ;
            RECT 1.75 11.03 1.96 13.81 ;
            RECT 1.75 13.55 12.34 13.81 ;
            RECT 1.75 14.43 1.96 16.76 ;
            RECT 1.75 16.5 12.34 16.76 ;
            RECT 1.75 17.16 1.96 21.96 ;
            RECT 1.75 23.02 1.96 24.91 ;
            RECT 1.75 25.97 1.96 28.3 ;
            RECT 1.75 28.04 12.34 28.3 ;
            RECT 1.75 28.7 1.96 31.03 ;
            RECT 1.75 30.77 12.34 31.03 ;
            RECT 1.75 31.43 1.96 33.76 ;
            RECT 1.75 33.5 12.34 33.76 ;
            RECT 1.75 34.38 1.96 36.71 ;
            RECT 1.75 36.45 12.34 36.71 ;
            RECT 1.75 37.33 1.96 39.66 ;
            RECT 1.75 39.4 12.34 39.66 ;
            RECT 1.75 40.06 1.96 42.39 ;
            RECT 1.75 42.13 12.34 42.39 ;
            RECT 1.935 22.14 2.285 22.4 ;
            RECT 1.98 22.14 2.24 22.43 ;
            RECT 2.215 25.09 6.34 25.35 ;
            RECT 2.26 17.16 2.47 21.96 ;
            RECT 2.77 17.16 2.98 21.96 ;
            RECT 2.955 22.14 3.305 22.4 ;
            RECT 3 22.14 3.26 22.84 ;
            RECT 3.28 17.16 3.49 21.96 ;
            RECT 3.79 17.16 4 21.96 ;
            RECT 3.915 25.09 4.175 25.38 ;
            RECT 3.975 22.14 4.325 22.4 ;
            RECT 4.02 22.14 4.28 22.43 ;
            RECT 4.3 17.16 4.51 21.96 ;
            RECT 5.22 17.16 5.43 21.96 ;
            RECT 5.405 22.14 5.755 22.4 ;
            RECT 5.45 22.14 5.71 22.84 ;
            RECT 5.73 17.16 5.94 21.96 ;
            RECT 6.13 23.02 6.34 25.35 ;
            RECT 6.24 17.16 6.45 21.96 ;
            RECT 6.425 22.14 6.775 22.4 ;
            RECT 6.47 22.14 6.73 22.43 ;
            RECT 6.64 23.02 6.85 24.91 ;
            RECT 6.75 17.16 6.96 21.96 ;
            RECT 7.105 25.09 11.23 25.35 ;
            RECT 7.26 17.16 7.47 21.96 ;
            RECT 8.11 17.16 8.32 21.96 ;
            RECT 8.295 22.14 8.645 22.4 ;
            RECT 8.34 22.14 8.6 22.43 ;
            RECT 8.62 17.16 8.83 21.96 ;
            RECT 8.805 25.09 9.065 25.38 ;
            RECT 9.13 17.16 9.34 21.96 ;
            RECT 9.315 22.14 9.665 22.4 ;
            RECT 9.36 22.14 9.62 22.43 ;
            RECT 9.64 17.16 9.85 21.96 ;
            RECT 10.15 17.16 10.36 21.96 ;
            RECT 10.335 22.14 10.685 22.4 ;
            RECT 10.38 22.14 10.64 22.84 ;
            RECT 10.66 17.16 10.87 21.96 ;
            RECT 11.02 23.02 11.23 25.35 ;
            RECT 11.17 17.16 11.38 21.96 ;
            RECT 11.355 22.14 11.705 22.4 ;
            RECT 11.4 22.14 11.66 22.43 ;
            RECT 11.53 23.02 11.74 24.91 ;
            RECT 11.68 17.16 11.89 21.96 ;
            RECT 12.04 23.02 12.25 24.91 ;
            RECT 12.13 0.68 12.34 3.01 ;
            RECT 12.13 3.41 12.34 6.19 ;
            RECT 12.13 6.81 12.34 10 ;
            RECT 12.13 11.03 12.34 13.81 ;
            RECT 12.13 14.43 12.34 16.76 ;
            RECT 12.13 25.97 12.34 28.3 ;
            RECT 12.13 28.7 12.34 31.03 ;
            RECT 12.13 31.43 12.34 33.76 ;
            RECT 12.13 34.38 12.34 36.71 ;
            RECT 12.13 37.33 12.34 39.66 ;
            RECT 12.13 40.06 12.34 42.39 ;
            RECT 12.505 25.09 16.63 25.35 ;
            RECT 12.6 17.16 12.81 21.96 ;
            RECT 12.64 0.68 12.85 2.57 ;
            RECT 12.64 3.41 12.85 5.75 ;
            RECT 12.64 6.81 12.85 9.56 ;
            RECT 12.64 11.03 12.85 13.37 ;
            RECT 12.64 14.43 12.85 16.32 ;
            RECT 12.64 25.97 12.85 27.86 ;
            RECT 12.64 28.7 12.85 30.59 ;
            RECT 12.64 31.43 12.85 33.32 ;
            RECT 12.64 34.38 12.85 36.71 ;
            RECT 12.64 36.45 23.23 36.71 ;
            RECT 12.64 37.33 12.85 39.22 ;
            RECT 12.64 40.06 12.85 41.95 ;
            RECT 12.785 22.14 13.135 22.4 ;
            RECT 12.83 22.14 13.09 22.84 ;
            RECT 13.045 2.75 22.825 3.01 ;
            RECT 13.045 5.93 22.825 6.19 ;
            RECT 13.045 9.74 22.825 10 ;
            RECT 13.045 13.55 22.825 13.81 ;
            RECT 13.045 16.5 22.825 16.76 ;
            RECT 13.045 28.04 23.23 28.3 ;
            RECT 13.045 30.77 22.825 31.03 ;
            RECT 13.045 33.5 23.23 33.76 ;
            RECT 13.045 39.4 23.23 39.66 ;
            RECT 13.045 42.13 23.23 42.39 ;
            RECT 13.11 17.16 13.32 21.96 ;
            RECT 13.62 17.16 13.83 21.96 ;
            RECT 13.805 22.14 14.155 22.4 ;
            RECT 13.85 22.14 14.11 22.43 ;
            RECT 14.13 17.16 14.34 21.96 ;
            RECT 14.205 25.09 14.465 25.38 ;
            RECT 14.64 17.16 14.85 21.96 ;
            RECT 15.49 17.16 15.7 21.96 ;
            RECT 15.675 22.14 16.025 22.4 ;
            RECT 15.72 22.14 15.98 22.43 ;
            RECT 16 17.16 16.21 21.96 ;
            RECT 16.42 23.02 16.63 25.35 ;
            RECT 16.51 17.16 16.72 21.96 ;
            RECT 16.695 22.14 17.045 22.4 ;
            RECT 16.74 22.14 17 22.43 ;
            RECT 16.93 23.02 17.14 24.91 ;
            RECT 17.02 17.16 17.23 21.96 ;
            RECT 17.395 25.09 21.52 25.35 ;
            RECT 17.53 17.16 17.74 21.96 ;
            RECT 17.715 22.14 18.065 22.4 ;
            RECT 17.76 22.14 18.02 22.84 ;
            RECT 17.805 2.75 18.065 3.04 ;
            RECT 17.805 5.93 18.065 6.22 ;
            RECT 17.805 9.74 18.065 10.03 ;
            RECT 17.805 13.55 18.065 13.84 ;
            RECT 17.805 16.5 18.065 16.79 ;
            RECT 17.805 30.77 18.065 31.06 ;
            RECT 18.04 17.16 18.25 21.96 ;
            RECT 18.55 17.16 18.76 21.96 ;
            RECT 18.735 22.14 19.085 22.4 ;
            RECT 18.78 22.14 19.04 22.43 ;
            RECT 19.06 17.16 19.27 21.96 ;
            RECT 19.095 25.09 19.355 25.38 ;
            RECT 19.98 17.16 20.19 21.96 ;
            RECT 20.165 22.14 20.515 22.4 ;
            RECT 20.21 22.14 20.47 22.84 ;
            RECT 20.49 17.16 20.7 21.96 ;
            RECT 21 17.16 21.21 21.96 ;
            RECT 21.185 22.14 21.535 22.4 ;
            RECT 21.23 22.14 21.49 22.43 ;
            RECT 21.31 23.02 21.52 25.35 ;
            RECT 21.51 17.16 21.72 21.96 ;
            RECT 21.82 23.02 22.03 24.91 ;
            RECT 22.02 17.16 22.23 21.96 ;
            RECT 22.285 25.09 25.945 25.35 ;
            RECT 22.87 17.16 23.08 21.96 ;
            RECT 23.02 0.68 23.23 2.57 ;
            RECT 23.02 3.41 23.23 5.75 ;
            RECT 23.02 6.81 23.23 9.56 ;
            RECT 23.02 11.03 23.23 13.37 ;
            RECT 23.02 14.43 23.23 16.32 ;
            RECT 23.02 25.97 23.23 28.3 ;
            RECT 23.02 28.7 23.23 30.59 ;
            RECT 23.02 31.43 23.23 33.76 ;
            RECT 23.02 34.38 23.23 36.71 ;
            RECT 23.02 37.33 23.23 39.66 ;
            RECT 23.02 40.06 23.23 42.39 ;
            RECT 23.055 22.14 23.405 22.4 ;
            RECT 23.1 22.14 23.36 22.43 ;
            RECT 23.38 17.16 23.59 21.96 ;
            RECT 23.53 0.68 23.74 2.57 ;
            RECT 23.53 3.41 23.74 5.75 ;
            RECT 23.53 6.81 23.74 9.56 ;
            RECT 23.53 11.03 23.74 13.37 ;
            RECT 23.53 14.43 23.74 16.32 ;
            RECT 23.53 25.97 23.74 27.86 ;
            RECT 23.53 28.7 23.74 30.59 ;
            RECT 23.53 31.43 23.74 33.32 ;
            RECT 23.53 34.38 23.74 36.71 ;
            RECT 23.53 36.45 34.12 36.71 ;
            RECT 23.53 37.33 23.74 39.22 ;
            RECT 23.53 40.06 23.74 41.95 ;
            RECT 23.89 17.16 24.1 21.96 ;
            RECT 23.935 2.75 33.715 3.01 ;
            RECT 23.935 5.93 33.715 6.19 ;
            RECT 23.935 9.74 33.715 10 ;
            RECT 23.935 13.55 33.715 13.81 ;
            RECT 23.935 16.5 33.715 16.76 ;
            RECT 23.935 28.04 34.12 28.3 ;
            RECT 23.935 30.77 33.715 31.03 ;
            RECT 23.935 33.5 34.12 33.76 ;
            RECT 23.935 39.4 34.12 39.66 ;
            RECT 23.935 42.13 34.12 42.39 ;
            RECT 23.985 25.09 24.245 25.38 ;
            RECT 24.075 22.14 24.425 22.4 ;
            RECT 24.12 22.14 24.38 22.43 ;
            RECT 24.4 17.16 24.61 21.96 ;
            RECT 24.91 17.16 25.12 21.96 ;
            RECT 25.095 22.14 25.445 22.4 ;
            RECT 25.14 22.14 25.4 22.84 ;
            RECT 25.42 17.16 25.63 21.96 ;
            RECT 25.93 17.16 26.14 21.96 ;
            RECT 26.115 22.14 26.465 22.4 ;
            RECT 26.16 22.14 26.42 22.43 ;
            RECT 26.2 23.02 26.41 24.91 ;
            RECT 26.44 17.16 26.65 21.96 ;
            RECT 26.71 23.02 26.92 24.91 ;
            RECT 27.175 25.09 30.835 25.35 ;
            RECT 27.36 17.16 27.57 21.96 ;
            RECT 27.545 22.14 27.895 22.4 ;
            RECT 27.59 22.14 27.85 22.84 ;
            RECT 27.87 17.16 28.08 21.96 ;
            RECT 28.38 17.16 28.59 21.96 ;
            RECT 28.565 22.14 28.915 22.4 ;
            RECT 28.61 22.14 28.87 22.43 ;
            RECT 28.695 2.75 28.955 3.04 ;
            RECT 28.695 5.93 28.955 6.22 ;
            RECT 28.695 9.74 28.955 10.03 ;
            RECT 28.695 13.55 28.955 13.84 ;
            RECT 28.695 16.5 28.955 16.79 ;
            RECT 28.695 30.77 28.955 31.06 ;
            RECT 28.875 25.09 29.135 25.38 ;
            RECT 28.89 17.16 29.1 21.96 ;
            RECT 29.4 17.16 29.61 21.96 ;
            RECT 30.25 17.16 30.46 21.96 ;
            RECT 30.435 22.14 30.785 22.4 ;
            RECT 30.48 22.14 30.74 22.43 ;
            RECT 30.76 17.16 30.97 21.96 ;
            RECT 31.09 23.02 31.3 24.91 ;
            RECT 31.27 17.16 31.48 21.96 ;
            RECT 31.455 22.14 31.805 22.4 ;
            RECT 31.5 22.14 31.76 22.84 ;
            RECT 31.6 23.02 31.81 24.91 ;
            RECT 31.78 17.16 31.99 21.96 ;
            RECT 32.11 23.02 32.32 24.91 ;
            RECT 32.575 25.09 36.235 25.35 ;
            RECT 32.7 17.16 32.91 21.96 ;
            RECT 32.885 22.14 33.235 22.4 ;
            RECT 32.93 22.14 33.19 22.84 ;
            RECT 33.21 17.16 33.42 21.96 ;
            RECT 33.72 17.16 33.93 21.96 ;
            RECT 33.91 0.68 34.12 2.57 ;
            RECT 33.91 3.41 34.12 5.75 ;
            RECT 33.91 6.81 34.12 9.56 ;
            RECT 33.91 11.03 34.12 13.37 ;
            RECT 33.91 14.43 34.12 16.32 ;
            RECT 33.91 25.97 34.12 28.3 ;
            RECT 33.91 28.7 34.12 30.59 ;
            RECT 33.91 31.43 34.12 33.76 ;
            RECT 33.91 34.38 34.12 36.71 ;
            RECT 33.91 37.33 34.12 39.66 ;
            RECT 33.91 40.06 34.12 42.39 ;
            RECT 34.175 22.14 38.855 22.4 ;
            RECT 34.275 25.09 34.535 25.38 ;
            RECT 34.42 0.68 34.63 2.57 ;
            RECT 34.42 3.41 34.63 5.75 ;
            RECT 34.42 6.81 34.63 9.56 ;
            RECT 34.42 11.03 34.63 13.37 ;
            RECT 34.42 14.43 34.63 16.32 ;
            RECT 34.42 25.97 34.63 27.86 ;
            RECT 34.42 28.7 34.63 30.59 ;
            RECT 34.42 31.43 34.63 33.32 ;
            RECT 34.42 34.38 34.63 36.71 ;
            RECT 34.42 36.45 45.01 36.71 ;
            RECT 34.42 37.33 34.63 39.22 ;
            RECT 34.42 40.06 34.63 41.95 ;
            RECT 34.825 2.75 44.605 3.01 ;
            RECT 34.825 5.93 44.605 6.19 ;
            RECT 34.825 9.74 44.605 10 ;
            RECT 34.825 13.55 44.605 13.81 ;
            RECT 34.825 16.5 44.605 16.76 ;
            RECT 34.825 28.04 45.01 28.3 ;
            RECT 34.825 30.77 44.605 31.03 ;
            RECT 34.825 33.5 44.605 33.76 ;
            RECT 34.825 39.4 45.01 39.66 ;
            RECT 34.825 42.13 45.01 42.39 ;
            RECT 36.385 22.14 36.645 22.43 ;
            RECT 36.49 23.02 36.7 24.91 ;
            RECT 37 23.02 37.21 24.91 ;
            RECT 37.465 25.09 41.125 25.35 ;
            RECT 39.1 17.16 39.31 21.96 ;
            RECT 39.165 25.09 39.425 25.38 ;
            RECT 39.585 2.75 39.845 3.04 ;
            RECT 39.585 5.93 39.845 6.22 ;
            RECT 39.585 9.74 39.845 10.44 ;
            RECT 39.585 13.55 39.845 13.84 ;
            RECT 39.585 16.5 39.845 16.79 ;
            RECT 39.585 30.77 39.845 31.06 ;
            RECT 39.585 33.5 39.845 33.79 ;
            RECT 39.61 17.16 39.82 21.96 ;
            RECT 40.46 17.16 40.67 21.96 ;
            RECT 40.645 22.14 40.995 22.4 ;
            RECT 40.69 22.14 40.95 22.43 ;
            RECT 40.97 17.16 41.18 21.96 ;
            RECT 41.38 23.02 41.59 24.91 ;
            RECT 41.48 17.16 41.69 21.96 ;
            RECT 41.665 22.14 42.015 22.4 ;
            RECT 41.71 22.14 41.97 22.43 ;
            RECT 41.89 23.02 42.1 24.91 ;
            RECT 41.99 17.16 42.2 21.96 ;
            RECT 42.355 25.09 46.015 25.35 ;
            RECT 42.5 17.16 42.71 21.96 ;
            RECT 42.685 22.14 43.035 22.4 ;
            RECT 42.73 22.14 42.99 22.43 ;
            RECT 43.01 17.16 43.22 21.96 ;
            RECT 43.52 17.16 43.73 21.96 ;
            RECT 43.705 22.14 44.055 22.4 ;
            RECT 43.75 22.14 44.01 22.43 ;
            RECT 44.03 17.16 44.24 21.96 ;
            RECT 44.055 25.09 44.315 25.38 ;
            RECT 44.54 17.16 44.75 21.96 ;
            RECT 44.725 22.14 45.075 22.4 ;
            RECT 44.77 22.14 45.03 22.43 ;
            RECT 44.8 0.68 45.01 2.57 ;
            RECT 44.8 3.41 45.01 5.75 ;
            RECT 44.8 6.81 45.01 9.56 ;
            RECT 44.8 11.03 45.01 13.37 ;
            RECT 44.8 14.43 45.01 16.32 ;
            RECT 44.8 25.97 45.01 28.3 ;
            RECT 44.8 28.7 45.01 30.59 ;
            RECT 44.8 31.43 45.01 33.32 ;
            RECT 44.8 34.38 45.01 36.71 ;
            RECT 44.8 37.33 45.01 39.66 ;
            RECT 44.8 40.06 45.01 42.39 ;
            RECT 45.05 17.16 45.26 21.96 ;
            RECT 45.31 0.68 45.52 2.57 ;
            RECT 45.31 3.41 45.52 5.75 ;
            RECT 45.31 6.81 45.52 9.56 ;
            RECT 45.31 11.03 45.52 13.37 ;
            RECT 45.31 14.43 45.52 16.32 ;
            RECT 45.31 25.97 45.52 27.86 ;
            RECT 45.31 28.7 45.52 30.59 ;
            RECT 45.31 31.43 45.52 33.32 ;
            RECT 45.31 34.38 45.52 36.71 ;
            RECT 45.31 36.45 55.9 36.71 ;
            RECT 45.31 37.33 45.52 39.22 ;
            RECT 45.31 40.06 45.52 41.95 ;
            RECT 45.56 17.16 45.77 21.96 ;
            RECT 45.715 2.75 55.495 3.01 ;
            RECT 45.715 5.93 55.495 6.19 ;
            RECT 45.715 9.74 55.495 10 ;
            RECT 45.715 13.55 55.495 13.81 ;
            RECT 45.715 16.5 55.495 16.76 ;
            RECT 45.715 28.04 55.9 28.3 ;
            RECT 45.715 30.77 55.495 31.03 ;
            RECT 45.715 33.5 55.495 33.76 ;
            RECT 45.715 39.4 55.9 39.66 ;
            RECT 45.715 42.13 55.9 42.39 ;
            RECT 45.745 22.14 46.095 22.4 ;
            RECT 45.79 22.14 46.05 22.43 ;
            RECT 46.07 17.16 46.28 21.96 ;
            RECT 46.27 23.02 46.48 24.91 ;
            RECT 46.58 17.16 46.79 21.96 ;
            RECT 46.765 22.14 47.115 22.4 ;
            RECT 46.78 23.02 46.99 24.91 ;
            RECT 46.81 22.14 47.07 22.84 ;
            RECT 47.09 17.16 47.3 21.96 ;
            RECT 47.245 25.09 50.905 25.35 ;
            RECT 47.6 17.16 47.81 21.96 ;
            RECT 47.785 22.14 48.135 22.4 ;
            RECT 47.83 22.14 48.09 22.43 ;
            RECT 48.11 17.16 48.32 21.96 ;
            RECT 48.945 25.09 49.205 25.38 ;
            RECT 49.03 17.16 49.24 21.96 ;
            RECT 49.215 22.14 49.565 22.4 ;
            RECT 49.26 22.14 49.52 22.84 ;
            RECT 49.54 17.16 49.75 21.96 ;
            RECT 50.05 17.16 50.26 21.96 ;
            RECT 50.235 22.14 50.585 22.4 ;
            RECT 50.28 22.14 50.54 22.43 ;
            RECT 50.475 2.75 50.735 3.04 ;
            RECT 50.475 5.93 50.735 6.22 ;
            RECT 50.475 9.74 50.735 10.44 ;
            RECT 50.475 13.55 50.735 14.25 ;
            RECT 50.475 16.5 50.735 16.79 ;
            RECT 50.475 30.77 50.735 31.06 ;
            RECT 50.475 33.5 50.735 34.2 ;
            RECT 50.56 17.16 50.77 21.96 ;
            RECT 51.07 17.16 51.28 21.96 ;
            RECT 51.16 23.02 51.37 24.91 ;
            RECT 51.67 23.02 51.88 24.91 ;
            RECT 51.92 17.16 52.13 21.96 ;
            RECT 52.105 22.14 52.455 22.4 ;
            RECT 52.15 22.14 52.41 22.43 ;
            RECT 52.18 23.02 52.39 24.91 ;
            RECT 52.43 17.16 52.64 21.96 ;
            RECT 52.645 25.09 56.305 25.35 ;
            RECT 52.94 17.16 53.15 21.96 ;
            RECT 53.125 22.14 53.475 22.4 ;
            RECT 53.17 22.14 53.43 22.84 ;
            RECT 53.45 17.16 53.66 21.96 ;
            RECT 54.345 25.09 54.605 25.38 ;
            RECT 54.37 17.16 54.58 21.96 ;
            RECT 54.555 22.14 54.905 22.4 ;
            RECT 54.6 22.14 54.86 22.84 ;
            RECT 54.88 17.16 55.09 21.96 ;
            RECT 55.39 17.16 55.6 21.96 ;
            RECT 55.69 0.68 55.9 2.57 ;
            RECT 55.69 3.41 55.9 5.75 ;
            RECT 55.69 6.81 55.9 9.56 ;
            RECT 55.69 11.03 55.9 13.37 ;
            RECT 55.69 14.43 55.9 16.32 ;
            RECT 55.69 25.97 55.9 28.3 ;
            RECT 55.69 28.7 55.9 30.59 ;
            RECT 55.69 31.43 55.9 33.32 ;
            RECT 55.69 34.38 55.9 36.71 ;
            RECT 55.69 37.33 55.9 39.66 ;
            RECT 55.69 40.06 55.9 42.39 ;
            RECT 55.845 22.14 60.525 22.4 ;
            RECT 56.2 0.68 56.41 2.57 ;
            RECT 56.2 3.41 56.41 5.75 ;
            RECT 56.2 6.81 56.41 9.56 ;
            RECT 56.2 11.03 56.41 13.37 ;
            RECT 56.2 14.43 56.41 16.32 ;
            RECT 56.2 25.97 56.41 27.86 ;
            RECT 56.2 28.7 56.41 30.59 ;
            RECT 56.2 31.43 56.41 33.32 ;
            RECT 56.2 34.38 56.41 36.71 ;
            RECT 56.2 36.45 66.79 36.71 ;
            RECT 56.2 37.33 56.41 39.22 ;
            RECT 56.2 40.06 56.41 41.95 ;
            RECT 56.56 23.02 56.77 24.91 ;
            RECT 56.605 2.75 66.385 3.01 ;
            RECT 56.605 5.93 66.385 6.19 ;
            RECT 56.605 9.74 66.385 10 ;
            RECT 56.605 13.55 66.385 13.81 ;
            RECT 56.605 16.5 66.385 16.76 ;
            RECT 56.605 28.04 66.79 28.3 ;
            RECT 56.605 30.77 66.385 31.03 ;
            RECT 56.605 33.5 66.385 33.76 ;
            RECT 56.605 39.4 66.79 39.66 ;
            RECT 56.605 42.13 66.79 42.39 ;
            RECT 57.07 23.02 57.28 24.91 ;
            RECT 57.535 25.09 61.195 25.35 ;
            RECT 58.055 22.14 58.315 22.43 ;
            RECT 59.235 25.09 59.495 25.38 ;
            RECT 60.77 17.16 60.98 21.96 ;
            RECT 61.28 17.16 61.49 21.96 ;
            RECT 61.365 2.75 61.625 3.04 ;
            RECT 61.365 5.93 61.625 6.22 ;
            RECT 61.365 9.74 61.625 10.44 ;
            RECT 61.365 13.55 61.625 14.25 ;
            RECT 61.365 16.5 61.625 16.79 ;
            RECT 61.365 30.77 61.625 31.06 ;
            RECT 61.365 33.5 61.625 33.79 ;
            RECT 61.45 23.02 61.66 24.91 ;
            RECT 61.96 23.02 62.17 24.91 ;
            RECT 62.13 17.16 62.34 21.96 ;
            RECT 62.315 22.14 62.665 22.4 ;
            RECT 62.36 22.14 62.62 22.43 ;
            RECT 62.425 25.09 66.085 25.35 ;
            RECT 62.64 17.16 62.85 21.96 ;
            RECT 63.15 17.16 63.36 21.96 ;
            RECT 63.335 22.14 63.685 22.4 ;
            RECT 63.38 22.14 63.64 22.43 ;
            RECT 63.66 17.16 63.87 21.96 ;
            RECT 64.125 25.09 64.385 25.38 ;
            RECT 64.17 17.16 64.38 21.96 ;
            RECT 64.355 22.14 64.705 22.4 ;
            RECT 64.4 22.14 64.66 22.43 ;
            RECT 64.68 17.16 64.89 21.96 ;
            RECT 65.19 17.16 65.4 21.96 ;
            RECT 65.375 22.14 65.725 22.4 ;
            RECT 65.42 22.14 65.68 22.43 ;
            RECT 65.7 17.16 65.91 21.96 ;
            RECT 66.21 17.16 66.42 21.96 ;
            RECT 66.34 23.02 66.55 24.91 ;
            RECT 66.395 22.14 66.745 22.4 ;
            RECT 66.44 22.14 66.7 22.43 ;
            RECT 66.58 0.68 66.79 2.57 ;
            RECT 66.58 3.41 66.79 5.75 ;
            RECT 66.58 6.81 66.79 9.56 ;
            RECT 66.58 11.03 66.79 13.37 ;
            RECT 66.58 14.43 66.79 16.32 ;
            RECT 66.58 25.97 66.79 28.3 ;
            RECT 66.58 28.7 66.79 30.59 ;
            RECT 66.58 31.43 66.79 33.32 ;
            RECT 66.58 34.38 66.79 36.71 ;
            RECT 66.58 37.33 66.79 39.66 ;
            RECT 66.58 40.06 66.79 42.39 ;
            RECT 66.72 17.16 66.93 21.96 ;
            RECT 66.85 23.02 67.06 24.91 ;
            RECT 67.09 0.68 67.3 2.57 ;
            RECT 67.09 3.41 67.3 5.75 ;
            RECT 67.09 6.81 67.3 9.56 ;
            RECT 67.09 11.03 67.3 13.37 ;
            RECT 67.09 14.43 67.3 16.32 ;
            RECT 67.09 25.97 67.3 27.86 ;
            RECT 67.09 28.7 67.3 30.59 ;
            RECT 67.09 31.43 67.3 33.32 ;
            RECT 67.09 34.38 67.3 36.27 ;
            RECT 67.09 37.33 67.3 39.22 ;
            RECT 67.09 40.06 67.3 41.95 ;
            RECT 67.23 17.16 67.44 21.96 ;
            RECT 67.315 25.09 70.975 25.35 ;
            RECT 67.415 22.14 67.765 22.4 ;
            RECT 67.46 22.14 67.72 22.43 ;
            RECT 67.495 2.75 77.275 3.01 ;
            RECT 67.495 5.93 77.275 6.19 ;
            RECT 67.495 9.74 77.275 10 ;
            RECT 67.495 13.55 77.275 13.81 ;
            RECT 67.495 16.5 77.275 16.76 ;
            RECT 67.495 28.04 77.68 28.3 ;
            RECT 67.495 30.77 77.68 31.03 ;
            RECT 67.495 33.5 77.275 33.76 ;
            RECT 67.495 36.45 77.68 36.71 ;
            RECT 67.495 39.4 77.275 39.66 ;
            RECT 67.495 42.13 77.68 42.39 ;
            RECT 67.74 17.16 67.95 21.96 ;
            RECT 68.25 17.16 68.46 21.96 ;
            RECT 68.435 22.14 68.785 22.4 ;
            RECT 68.48 22.14 68.74 22.43 ;
            RECT 68.76 17.16 68.97 21.96 ;
            RECT 69.015 25.09 69.275 25.79 ;
            RECT 69.27 17.16 69.48 21.96 ;
            RECT 69.455 22.14 69.805 22.4 ;
            RECT 69.5 22.14 69.76 22.43 ;
            RECT 69.78 17.16 69.99 21.96 ;
            RECT 70.29 17.16 70.5 21.96 ;
            RECT 70.475 22.14 70.825 22.4 ;
            RECT 70.52 22.14 70.78 22.43 ;
            RECT 70.8 17.16 71.01 21.96 ;
            RECT 71.23 23.02 71.44 24.91 ;
            RECT 71.31 17.16 71.52 21.96 ;
            RECT 71.495 22.14 71.845 22.4 ;
            RECT 71.54 22.14 71.8 22.43 ;
            RECT 71.74 23.02 71.95 24.91 ;
            RECT 71.82 17.16 72.03 21.96 ;
            RECT 72.25 23.02 72.46 24.91 ;
            RECT 72.255 2.75 72.515 3.04 ;
            RECT 72.255 5.93 72.515 6.22 ;
            RECT 72.255 9.74 72.515 10.85 ;
            RECT 72.255 13.55 72.515 14.25 ;
            RECT 72.255 16.5 72.515 16.79 ;
            RECT 72.255 33.5 72.515 33.79 ;
            RECT 72.255 39.4 72.515 39.69 ;
            RECT 72.33 17.16 72.54 21.96 ;
            RECT 72.515 22.14 72.865 22.4 ;
            RECT 72.56 22.14 72.82 22.43 ;
            RECT 72.715 25.09 76.375 25.35 ;
            RECT 72.84 17.16 73.05 21.96 ;
            RECT 73.35 17.16 73.56 21.96 ;
            RECT 73.535 22.14 73.885 22.4 ;
            RECT 73.58 22.14 73.84 22.84 ;
            RECT 73.86 17.16 74.07 21.96 ;
            RECT 74.37 17.16 74.58 21.96 ;
            RECT 74.415 25.09 74.675 25.79 ;
            RECT 74.555 22.14 74.905 22.4 ;
            RECT 74.6 22.14 74.86 22.43 ;
            RECT 74.88 17.16 75.09 21.96 ;
            RECT 75.8 17.16 76.01 21.96 ;
            RECT 75.985 22.14 76.335 22.4 ;
            RECT 76.03 22.14 76.29 22.84 ;
            RECT 76.31 17.16 76.52 21.96 ;
            RECT 76.63 23.02 76.84 24.91 ;
            RECT 76.82 17.16 77.03 21.96 ;
            RECT 77.005 22.14 77.355 22.4 ;
            RECT 77.05 22.14 77.31 22.43 ;
            RECT 77.14 23.02 77.35 24.91 ;
            RECT 77.33 17.16 77.54 21.96 ;
            RECT 77.47 0.68 77.68 2.57 ;
            RECT 77.47 3.41 77.68 5.75 ;
            RECT 77.47 6.81 77.68 9.56 ;
            RECT 77.47 11.03 77.68 13.37 ;
            RECT 77.47 14.43 77.68 16.32 ;
            RECT 77.47 25.97 77.68 28.3 ;
            RECT 77.47 28.7 77.68 31.03 ;
            RECT 77.47 31.43 77.68 33.32 ;
            RECT 77.47 34.38 77.68 36.71 ;
            RECT 77.47 37.33 77.68 39.22 ;
            RECT 77.47 40.06 77.68 42.39 ;
            RECT 77.605 25.09 81.265 25.35 ;
            RECT 77.84 17.16 78.05 21.96 ;
            RECT 77.98 0.68 78.19 2.57 ;
            RECT 77.98 3.41 78.19 5.75 ;
            RECT 77.98 6.81 78.19 9.56 ;
            RECT 77.98 11.03 78.19 13.37 ;
            RECT 77.98 14.43 78.19 16.32 ;
            RECT 77.98 25.97 78.19 27.86 ;
            RECT 77.98 28.7 78.19 30.59 ;
            RECT 77.98 31.43 78.19 33.76 ;
            RECT 77.98 33.5 88.57 33.76 ;
            RECT 77.98 34.38 78.19 36.27 ;
            RECT 77.98 37.33 78.19 39.22 ;
            RECT 77.98 40.06 78.19 41.95 ;
            RECT 78.385 2.75 88.165 3.01 ;
            RECT 78.385 5.93 88.165 6.19 ;
            RECT 78.385 9.74 88.165 10 ;
            RECT 78.385 13.55 88.165 13.81 ;
            RECT 78.385 16.5 88.165 16.76 ;
            RECT 78.385 28.04 88.57 28.3 ;
            RECT 78.385 30.77 88.57 31.03 ;
            RECT 78.385 36.45 88.165 36.71 ;
            RECT 78.385 39.4 88.165 39.66 ;
            RECT 78.385 42.13 88.57 42.39 ;
            RECT 78.69 17.16 78.9 21.96 ;
            RECT 78.875 22.14 79.225 22.4 ;
            RECT 78.92 22.14 79.18 22.43 ;
            RECT 79.2 17.16 79.41 21.96 ;
            RECT 79.305 25.09 79.565 25.38 ;
            RECT 79.71 17.16 79.92 21.96 ;
            RECT 79.895 22.14 80.245 22.4 ;
            RECT 79.94 22.14 80.2 22.84 ;
            RECT 80.22 17.16 80.43 21.96 ;
            RECT 81.14 17.16 81.35 21.96 ;
            RECT 81.325 22.14 81.675 22.4 ;
            RECT 81.37 22.14 81.63 22.84 ;
            RECT 81.52 23.02 81.73 24.91 ;
            RECT 81.65 17.16 81.86 21.96 ;
            RECT 82.03 23.02 82.24 24.91 ;
            RECT 82.16 17.16 82.37 21.96 ;
            RECT 82.495 25.09 86.155 25.35 ;
            RECT 82.615 22.14 87.295 22.4 ;
            RECT 83.145 2.75 83.405 3.04 ;
            RECT 83.145 5.93 83.405 6.22 ;
            RECT 83.145 9.74 83.405 10.44 ;
            RECT 83.145 13.55 83.405 14.25 ;
            RECT 83.145 16.5 83.405 16.79 ;
            RECT 83.145 36.45 83.405 37.15 ;
            RECT 83.145 39.4 83.405 39.69 ;
            RECT 84.195 25.09 84.455 25.38 ;
            RECT 84.825 22.14 85.085 22.43 ;
            RECT 86.41 23.02 86.62 24.91 ;
            RECT 86.92 23.02 87.13 24.91 ;
            RECT 87.385 25.09 91.045 25.35 ;
            RECT 87.54 17.16 87.75 21.96 ;
            RECT 88.05 17.16 88.26 21.96 ;
            RECT 88.36 0.68 88.57 2.57 ;
            RECT 88.36 3.41 88.57 5.75 ;
            RECT 88.36 6.81 88.57 9.56 ;
            RECT 88.36 11.03 88.57 13.37 ;
            RECT 88.36 14.43 88.57 16.32 ;
            RECT 88.36 25.97 88.57 28.3 ;
            RECT 88.36 28.7 88.57 31.03 ;
            RECT 88.36 31.43 88.57 33.76 ;
            RECT 88.36 34.38 88.57 36.27 ;
            RECT 88.36 37.33 88.57 39.22 ;
            RECT 88.36 40.06 88.57 42.39 ;
            RECT 88.87 0.68 89.08 2.57 ;
            RECT 88.87 3.41 89.08 5.75 ;
            RECT 88.87 6.81 89.08 9.56 ;
            RECT 88.87 11.03 89.08 13.37 ;
            RECT 88.87 14.43 89.08 16.32 ;
            RECT 88.87 25.97 89.08 27.86 ;
            RECT 88.87 28.7 89.08 30.59 ;
            RECT 88.87 31.43 89.08 33.76 ;
            RECT 88.87 33.5 99.46 33.76 ;
            RECT 88.87 34.38 89.08 36.27 ;
            RECT 88.87 37.33 89.08 39.22 ;
            RECT 88.87 40.06 89.08 41.95 ;
            RECT 88.9 17.16 89.11 21.96 ;
            RECT 89.085 22.14 89.435 22.4 ;
            RECT 89.085 25.09 89.345 25.79 ;
            RECT 89.13 22.14 89.39 22.43 ;
            RECT 89.275 2.75 99.055 3.01 ;
            RECT 89.275 5.93 99.055 6.19 ;
            RECT 89.275 9.74 99.055 10 ;
            RECT 89.275 13.55 99.055 13.81 ;
            RECT 89.275 16.5 99.055 16.76 ;
            RECT 89.275 28.04 99.46 28.3 ;
            RECT 89.275 30.77 99.46 31.03 ;
            RECT 89.275 36.45 99.055 36.71 ;
            RECT 89.275 39.4 99.055 39.66 ;
            RECT 89.275 42.13 99.46 42.39 ;
            RECT 89.41 17.16 89.62 21.96 ;
            RECT 89.92 17.16 90.13 21.96 ;
            RECT 90.105 22.14 90.455 22.4 ;
            RECT 90.15 22.14 90.41 22.43 ;
            RECT 90.43 17.16 90.64 21.96 ;
            RECT 90.94 17.16 91.15 21.96 ;
            RECT 91.125 22.14 91.475 22.4 ;
            RECT 91.17 22.14 91.43 22.43 ;
            RECT 91.3 23.02 91.51 24.91 ;
            RECT 91.45 17.16 91.66 21.96 ;
            RECT 91.81 23.02 92.02 24.91 ;
            RECT 91.96 17.16 92.17 21.96 ;
            RECT 92.145 22.14 92.495 22.4 ;
            RECT 92.19 22.14 92.45 22.43 ;
            RECT 92.32 23.02 92.53 24.91 ;
            RECT 92.47 17.16 92.68 21.96 ;
            RECT 92.785 25.09 96.445 25.35 ;
            RECT 92.98 17.16 93.19 21.96 ;
            RECT 93.165 22.14 93.515 22.4 ;
            RECT 93.21 22.14 93.47 22.43 ;
            RECT 93.49 17.16 93.7 21.96 ;
            RECT 94 17.16 94.21 21.96 ;
            RECT 94.035 2.75 94.295 3.04 ;
            RECT 94.035 5.93 94.295 6.63 ;
            RECT 94.035 9.74 94.295 10.44 ;
            RECT 94.035 13.55 94.295 14.25 ;
            RECT 94.035 16.5 94.295 16.79 ;
            RECT 94.035 36.45 94.295 36.74 ;
            RECT 94.035 39.4 94.295 39.69 ;
            RECT 94.185 22.14 94.535 22.4 ;
            RECT 94.23 22.14 94.49 22.43 ;
            RECT 94.485 25.09 94.745 25.79 ;
            RECT 94.51 17.16 94.72 21.96 ;
            RECT 95.02 17.16 95.23 21.96 ;
            RECT 95.205 22.14 95.555 22.4 ;
            RECT 95.25 22.14 95.51 22.43 ;
            RECT 95.53 17.16 95.74 21.96 ;
            RECT 96.04 17.16 96.25 21.96 ;
            RECT 96.225 22.14 96.575 22.4 ;
            RECT 96.27 22.14 96.53 22.43 ;
            RECT 96.55 17.16 96.76 21.96 ;
            RECT 96.7 23.02 96.91 24.91 ;
            RECT 97.06 17.16 97.27 21.96 ;
            RECT 97.21 23.02 97.42 24.91 ;
            RECT 97.245 22.14 97.595 22.4 ;
            RECT 97.29 22.14 97.55 22.43 ;
            RECT 97.57 17.16 97.78 21.96 ;
            RECT 97.675 25.09 101.335 25.35 ;
            RECT 98.08 17.16 98.29 21.96 ;
            RECT 98.265 22.14 98.615 22.4 ;
            RECT 98.31 22.14 98.57 22.43 ;
            RECT 98.59 17.16 98.8 21.96 ;
            RECT 99.1 17.16 99.31 21.96 ;
            RECT 99.25 0.68 99.46 2.57 ;
            RECT 99.25 3.41 99.46 5.75 ;
            RECT 99.25 6.81 99.46 9.56 ;
            RECT 99.25 11.03 99.46 13.37 ;
            RECT 99.25 14.43 99.46 16.32 ;
            RECT 99.25 25.97 99.46 28.3 ;
            RECT 99.25 28.7 99.46 31.03 ;
            RECT 99.25 31.43 99.46 33.76 ;
            RECT 99.25 34.38 99.46 36.27 ;
            RECT 99.25 37.33 99.46 39.22 ;
            RECT 99.25 40.06 99.46 42.39 ;
            RECT 99.285 22.14 99.635 22.4 ;
            RECT 99.33 22.14 99.59 22.43 ;
            RECT 99.375 25.09 99.635 25.38 ;
            RECT 99.61 17.16 99.82 21.96 ;
            RECT 99.76 0.68 99.97 2.57 ;
            RECT 99.76 3.41 99.97 5.75 ;
            RECT 99.76 6.81 99.97 9.56 ;
            RECT 99.76 11.03 99.97 13.37 ;
            RECT 99.76 14.43 99.97 16.32 ;
            RECT 99.76 25.97 99.97 27.86 ;
            RECT 99.76 28.7 99.97 30.59 ;
            RECT 99.76 31.43 99.97 33.76 ;
            RECT 99.76 33.5 110.35 33.76 ;
            RECT 99.76 34.38 99.97 36.27 ;
            RECT 99.76 37.33 99.97 39.22 ;
            RECT 99.76 40.06 99.97 41.95 ;
            RECT 100.12 17.16 100.33 21.96 ;
            RECT 100.165 2.75 109.945 3.01 ;
            RECT 100.165 5.93 109.945 6.19 ;
            RECT 100.165 9.74 109.945 10 ;
            RECT 100.165 13.55 109.945 13.81 ;
            RECT 100.165 16.5 109.945 16.76 ;
            RECT 100.165 28.04 110.35 28.3 ;
            RECT 100.165 30.77 110.35 31.03 ;
            RECT 100.165 36.45 110.35 36.71 ;
            RECT 100.165 39.4 109.945 39.66 ;
            RECT 100.165 42.13 110.35 42.39 ;
            RECT 100.305 22.14 100.655 22.4 ;
            RECT 100.35 22.14 100.61 22.43 ;
            RECT 100.63 17.16 100.84 21.96 ;
            RECT 101.14 17.16 101.35 21.96 ;
            RECT 101.325 22.14 101.675 22.4 ;
            RECT 101.37 22.14 101.63 22.43 ;
            RECT 101.59 23.02 101.8 24.91 ;
            RECT 101.65 17.16 101.86 21.96 ;
            RECT 102.16 17.16 102.37 21.96 ;
            RECT 102.345 22.14 102.695 22.4 ;
            RECT 102.39 22.14 102.65 22.43 ;
            RECT 102.67 17.16 102.88 21.96 ;
            RECT 103.18 17.16 103.39 21.96 ;
            RECT 103.365 22.14 103.715 22.4 ;
            RECT 103.41 22.14 103.67 22.43 ;
            RECT 103.69 17.16 103.9 21.96 ;
            RECT 104.2 17.16 104.41 21.96 ;
            RECT 104.385 22.14 104.735 22.4 ;
            RECT 104.43 22.14 104.69 22.43 ;
            RECT 104.71 17.16 104.92 21.96 ;
            RECT 104.925 2.75 105.185 3.04 ;
            RECT 104.925 5.93 105.185 6.63 ;
            RECT 104.925 9.74 105.185 10.03 ;
            RECT 104.925 13.55 105.185 14.25 ;
            RECT 104.925 16.5 105.185 16.79 ;
            RECT 104.925 39.4 105.185 39.69 ;
            RECT 105.22 17.16 105.43 21.96 ;
            RECT 105.405 22.14 105.755 22.4 ;
            RECT 105.45 22.14 105.71 22.43 ;
            RECT 105.73 17.16 105.94 21.96 ;
            RECT 106.24 17.16 106.45 21.96 ;
            RECT 106.425 22.14 106.775 22.4 ;
            RECT 106.47 22.14 106.73 22.43 ;
            RECT 106.75 17.16 106.96 21.96 ;
            RECT 107.26 17.16 107.47 21.96 ;
            RECT 107.445 22.14 107.795 22.4 ;
            RECT 107.49 22.14 107.75 22.43 ;
            RECT 107.77 17.16 107.98 21.96 ;
            RECT 108.28 17.16 108.49 21.96 ;
            RECT 108.465 22.14 108.815 22.4 ;
            RECT 108.51 22.14 108.77 22.43 ;
            RECT 108.79 17.16 109 21.96 ;
            RECT 109.3 17.16 109.51 21.96 ;
            RECT 109.705 22.14 119.89 22.4 ;
            RECT 110.14 0.68 110.35 2.57 ;
            RECT 110.14 3.41 110.35 5.75 ;
            RECT 110.14 6.81 110.35 9.56 ;
            RECT 110.14 11.03 110.35 13.37 ;
            RECT 110.14 14.43 110.35 16.32 ;
            RECT 110.14 25.97 110.35 28.3 ;
            RECT 110.14 28.7 110.35 31.03 ;
            RECT 110.14 31.43 110.35 33.76 ;
            RECT 110.14 34.38 110.35 36.71 ;
            RECT 110.14 37.33 110.35 39.22 ;
            RECT 110.14 40.06 110.35 42.39 ;
            RECT 110.65 0.68 110.86 2.57 ;
            RECT 110.65 3.41 110.86 5.75 ;
            RECT 110.65 6.81 110.86 9.56 ;
            RECT 110.65 11.03 110.86 13.37 ;
            RECT 110.65 14.43 110.86 16.32 ;
            RECT 110.65 25.97 110.86 27.86 ;
            RECT 110.65 28.7 110.86 30.59 ;
            RECT 110.65 31.43 110.86 33.76 ;
            RECT 110.65 33.5 121.24 33.76 ;
            RECT 110.65 34.38 110.86 36.27 ;
            RECT 110.65 37.33 110.86 39.22 ;
            RECT 110.65 40.06 110.86 41.95 ;
            RECT 111.055 2.75 120.835 3.01 ;
            RECT 111.055 5.93 120.835 6.19 ;
            RECT 111.055 9.74 120.835 10 ;
            RECT 111.055 13.55 120.835 13.81 ;
            RECT 111.055 16.5 120.835 16.76 ;
            RECT 111.055 28.04 121.24 28.3 ;
            RECT 111.055 30.77 121.24 31.03 ;
            RECT 111.055 36.45 121.24 36.71 ;
            RECT 111.055 39.4 120.835 39.66 ;
            RECT 111.055 42.13 121.24 42.39 ;
            RECT 114.465 22.14 114.725 22.84 ;
            RECT 115.815 2.75 116.075 3.04 ;
            RECT 115.815 5.93 116.075 6.63 ;
            RECT 115.815 9.74 116.075 10.03 ;
            RECT 115.815 13.55 116.075 14.25 ;
            RECT 115.815 16.5 116.075 16.79 ;
            RECT 115.815 39.4 116.075 39.69 ;
            RECT 119.68 17.16 119.89 22.4 ;
            RECT 120.19 17.16 120.4 21.96 ;
            RECT 120.595 22.14 130.375 22.4 ;
            RECT 121.03 0.68 121.24 2.57 ;
            RECT 121.03 3.41 121.24 5.75 ;
            RECT 121.03 6.81 121.24 9.56 ;
            RECT 121.03 11.03 121.24 13.37 ;
            RECT 121.03 14.43 121.24 16.32 ;
            RECT 121.03 25.97 121.24 28.3 ;
            RECT 121.03 28.7 121.24 31.03 ;
            RECT 121.03 31.43 121.24 33.76 ;
            RECT 121.03 34.38 121.24 36.71 ;
            RECT 121.03 37.33 121.24 39.22 ;
            RECT 121.03 40.06 121.24 42.39 ;
            RECT 121.54 0.68 121.75 3.01 ;
            RECT 121.54 2.75 132.13 3.01 ;
            RECT 121.54 3.41 121.75 6.19 ;
            RECT 121.54 5.93 132.13 6.19 ;
            RECT 121.54 6.81 121.75 10 ;
            RECT 121.54 9.74 132.13 10 ;
            RECT 121.54 11.03 121.75 13.81 ;
            RECT 121.54 13.55 132.13 13.81 ;
            RECT 121.54 14.43 121.75 16.76 ;
            RECT 121.54 16.5 132.13 16.76 ;
            RECT 121.54 25.97 121.75 28.3 ;
            RECT 121.54 28.04 132.13 28.3 ;
            RECT 121.54 28.7 121.75 31.03 ;
            RECT 121.54 30.77 132.13 31.03 ;
            RECT 121.54 31.43 121.75 33.76 ;
            RECT 121.54 33.5 132.13 33.76 ;
            RECT 121.54 34.38 121.75 36.71 ;
            RECT 121.54 36.45 132.13 36.71 ;
            RECT 121.54 37.33 121.75 39.66 ;
            RECT 121.54 39.4 132.13 39.66 ;
            RECT 121.54 40.06 121.75 42.39 ;
            RECT 121.54 42.13 132.13 42.39 ;
            RECT 125.355 22.14 125.615 22.84 ;
            RECT 130.57 17.16 130.78 21.96 ;
            RECT 131.92 0.68 132.13 3.01 ;
            RECT 131.92 3.41 132.13 6.19 ;
            RECT 131.92 6.81 132.13 10 ;
            RECT 131.92 11.03 132.13 13.81 ;
            RECT 131.92 14.43 132.13 16.76 ;
            RECT 131.92 25.97 132.13 28.3 ;
            RECT 131.92 28.7 132.13 31.03 ;
            RECT 131.92 31.43 132.13 33.76 ;
            RECT 131.92 34.38 132.13 36.71 ;
            RECT 131.92 37.33 132.13 39.66 ;
            RECT 131.92 40.06 132.13 42.39 ;
            RECT 135.895 0.03 136.195 42.91 ;
        LAYER Metal2 ;
            RECT 0.035 17.205 120.44 17.405 ;
            RECT 0.035 26.015 121.79 26.215 ;
            RECT 0.035 28.745 121.79 28.945 ;
            RECT 0.035 31.475 121.79 31.675 ;
            RECT 0.035 34.425 121.79 34.625 ;
            RECT 0.035 37.375 121.79 37.575 ;
            RECT 0.035 40.105 121.79 40.305 ;
            RECT 0.33 0 0.53 15.495 ;
            RECT 0.33 15.295 136.19 15.495 ;
            RECT 0.74 0 0.94 15.085 ;
            RECT 0.74 1.135 121.28 1.335 ;
            RECT 0.74 3.865 121.28 4.065 ;
            RECT 0.74 7.265 121.28 7.465 ;
            RECT 0.74 11.485 45.05 11.685 ;
            RECT 0.74 14.885 121.28 15.085 ;
            RECT 1.15 0 1.35 0.925 ;
            RECT 1.15 0.725 136.19 0.925 ;
            RECT 1.15 1.545 1.35 3.655 ;
            RECT 1.15 1.545 136.19 1.745 ;
            RECT 1.15 3.455 136.19 3.655 ;
            RECT 1.15 4.275 1.35 7.055 ;
            RECT 1.15 4.275 136.19 4.475 ;
            RECT 1.15 6.855 136.19 7.055 ;
            RECT 1.15 7.675 1.35 11.275 ;
            RECT 1.15 7.675 136.19 7.875 ;
            RECT 1.15 11.075 136.19 11.275 ;
            RECT 1.15 11.895 1.35 14.675 ;
            RECT 1.15 11.895 136.19 12.095 ;
            RECT 1.15 14.475 136.19 14.675 ;
            RECT 1.58 22.185 8.615 22.385 ;
            RECT 1.71 23.065 92.06 23.265 ;
            RECT 2.22 17.615 7 17.815 ;
            RECT 2.81 22.595 5.725 22.795 ;
            RECT 3.24 18.025 50.66 18.225 ;
            RECT 3.75 18.435 76.05 18.635 ;
            RECT 3.9 25.135 59.51 25.335 ;
            RECT 6.09 18.845 88.3 19.045 ;
            RECT 8.07 17.615 55.58 17.815 ;
            RECT 8.58 19.255 133.89 19.455 ;
            RECT 8.96 22.185 15.995 22.385 ;
            RECT 9.6 19.665 14.38 19.865 ;
            RECT 10.19 22.595 13.105 22.795 ;
            RECT 10.62 20.075 39.59 20.275 ;
            RECT 12.6 1.955 132.66 2.155 ;
            RECT 12.6 4.685 133.89 4.885 ;
            RECT 12.6 8.085 133.48 8.285 ;
            RECT 12.6 12.305 133.48 12.505 ;
            RECT 12.6 15.705 132.66 15.905 ;
            RECT 15.45 19.665 44.92 19.865 ;
            RECT 16.34 22.185 23.375 22.385 ;
            RECT 16.98 20.485 21.76 20.685 ;
            RECT 17.57 22.595 20.485 22.795 ;
            RECT 17.79 2.795 133.07 2.995 ;
            RECT 17.79 5.975 135.12 6.175 ;
            RECT 17.79 9.785 134.3 9.985 ;
            RECT 17.79 13.595 134.3 13.795 ;
            RECT 17.79 16.545 133.07 16.745 ;
            RECT 17.79 30.815 61.64 31.015 ;
            RECT 18 20.895 20.74 21.095 ;
            RECT 20.44 39.445 116.09 39.645 ;
            RECT 22.65 20.485 23.37 20.685 ;
            RECT 22.9 29.155 66.83 29.355 ;
            RECT 22.9 37.785 121.28 37.985 ;
            RECT 22.98 5.095 134.71 5.295 ;
            RECT 22.98 26.425 121.28 26.625 ;
            RECT 22.98 31.885 34.16 32.085 ;
            RECT 22.98 38.195 66.83 38.395 ;
            RECT 22.98 40.515 121.28 40.715 ;
            RECT 23.72 22.185 45.045 22.385 ;
            RECT 24.36 20.485 29.14 20.685 ;
            RECT 24.95 22.595 33.205 22.795 ;
            RECT 25.38 20.895 45.3 21.095 ;
            RECT 26.16 23.475 97.46 23.675 ;
            RECT 30.21 20.485 134.71 20.685 ;
            RECT 30.72 21.305 135.94 21.505 ;
            RECT 33.56 34.835 121.28 35.035 ;
            RECT 34.38 8.495 135.53 8.695 ;
            RECT 39.06 21.715 135.53 21.915 ;
            RECT 39.3 33.545 61.64 33.745 ;
            RECT 39.3 36.495 94.31 36.695 ;
            RECT 39.57 10.195 135.94 10.395 ;
            RECT 44.63 31.885 66.83 32.085 ;
            RECT 44.63 35.245 99.5 35.445 ;
            RECT 45.27 12.715 133.89 12.915 ;
            RECT 45.45 22.185 71.815 22.385 ;
            RECT 46.03 19.665 50.81 19.865 ;
            RECT 46.68 22.595 54.875 22.795 ;
            RECT 47.05 20.075 72.07 20.275 ;
            RECT 50.2 33.955 50.92 34.155 ;
            RECT 50.37 36.905 83.42 37.105 ;
            RECT 50.46 14.005 135.12 14.205 ;
            RECT 52.39 18.025 134.3 18.225 ;
            RECT 55.255 32.295 55.975 32.495 ;
            RECT 55.29 35.655 88.61 35.855 ;
            RECT 55.65 13.125 134.71 13.325 ;
            RECT 58.98 32.295 77.72 32.495 ;
            RECT 60.73 17.615 133.48 17.815 ;
            RECT 64.11 25.135 99.65 25.335 ;
            RECT 66.3 23.885 101.84 24.085 ;
            RECT 66.36 29.565 121.28 29.765 ;
            RECT 67.05 8.905 133.89 9.105 ;
            RECT 69 25.545 133.89 25.745 ;
            RECT 71.19 24.295 135.12 24.495 ;
            RECT 71.955 33.545 72.675 33.745 ;
            RECT 72.24 10.605 135.12 10.805 ;
            RECT 72.51 22.185 108.785 22.385 ;
            RECT 72.8 19.665 77.58 19.865 ;
            RECT 73.33 22.595 81.645 22.795 ;
            RECT 73.74 20.075 109.04 20.275 ;
            RECT 77.43 9.315 134.71 9.515 ;
            RECT 79.16 18.435 133.07 18.635 ;
            RECT 87.5 19.665 132.66 19.865 ;
            RECT 88.83 5.505 133.48 5.705 ;
            RECT 94.02 6.385 134.3 6.585 ;
            RECT 101.21 22.595 125.63 22.795 ;
            RECT 130.53 17.205 135.12 17.405 ;
        LAYER Metal3 ;
            RECT 0.33 0 1.35 15.495 ;
            RECT 0.33 0.725 121.28 1.745 ;
            RECT 0.33 3.455 121.28 4.475 ;
            RECT 0.33 6.855 121.28 7.875 ;
            RECT 0.33 11.075 45.05 12.095 ;
            RECT 0.33 14.475 121.28 15.495 ;
            RECT 1.625 22.14 1.825 42.94 ;
            RECT 2.855 17.57 3.055 22.84 ;
            RECT 6.135 18.8 6.335 42.94 ;
            RECT 9.005 22.14 9.205 42.94 ;
            RECT 10.235 19.62 10.435 22.84 ;
            RECT 16.385 22.14 16.585 42.94 ;
            RECT 17.615 20.44 17.815 22.84 ;
            RECT 20.485 20.85 20.685 39.69 ;
            RECT 22.945 20.44 23.145 38.03 ;
            RECT 23.765 22.14 23.965 42.94 ;
            RECT 24.995 20.44 25.195 22.84 ;
            RECT 33.605 20.85 33.805 35.08 ;
            RECT 39.345 20.03 39.545 36.74 ;
            RECT 44.675 19.62 44.875 35.49 ;
            RECT 45.495 22.14 45.695 42.94 ;
            RECT 46.725 19.62 46.925 22.84 ;
            RECT 50.415 17.98 50.615 37.15 ;
            RECT 55.335 17.57 55.535 35.9 ;
            RECT 59.025 25.09 59.225 32.54 ;
            RECT 66.405 20.03 66.605 38.44 ;
            RECT 72.145 18.39 72.345 33.79 ;
            RECT 72.555 22.14 72.755 42.94 ;
            RECT 73.375 19.62 73.575 22.84 ;
            RECT 73.785 20.03 73.985 40.76 ;
            RECT 101.255 22.55 101.455 24.13 ;
            RECT 132.415 1.91 132.615 19.91 ;
            RECT 132.825 2.75 133.025 18.68 ;
            RECT 133.235 5.46 133.435 17.86 ;
            RECT 133.645 4.64 133.845 25.79 ;
            RECT 134.055 6.34 134.255 18.27 ;
            RECT 134.465 0 134.665 20.73 ;
            RECT 134.875 5.93 135.075 24.54 ;
            RECT 135.285 8.45 135.485 21.96 ;
            RECT 135.695 10.15 135.895 21.55 ;
        LAYER Metal4 ;
            RECT 134.375 11.63 134.755 12.01 ;
            RECT 134.785 13.07 135.165 13.45 ;
        LAYER Metal5 ;
            RECT 114.51 11.72 134.01 31.22 ;
            RECT 133.81 11.72 134.565 11.92 ;
            RECT 134.375 11.63 134.755 12.01 ;
            RECT 134.665 12.95 135.285 13.57 ;
        LAYER TopMetal1 ;
            RECT 115.23 12.44 133.29 30.5 ;
            RECT 131.65 12.44 134.975 14.08 ;
            RECT 134.155 12.44 135.795 14.08 ;
    END
END pcma
END LIBRARY

