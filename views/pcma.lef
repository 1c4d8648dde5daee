VERSION 5.8 ;
MACRO pcma
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 147.115 BY 41.2 ;
    PIN INJCT
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 144.535 0 144.735 0.33 ;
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
                RECT 1.855 40.87 2.055 41.2 ;
        END
    END SEL1
    PIN SEL2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 9.235 40.87 9.435 41.2 ;
        END
    END SEL2
    PIN SEL3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 16.615 40.87 16.815 41.2 ;
        END
    END SEL3
    PIN SEL4
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 23.995 40.87 24.195 41.2 ;
        END
    END SEL4
    PIN SEL5
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 45.725 40.87 45.925 41.2 ;
        END
    END SEL5
    PIN SEL6
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 72.375 40.87 72.575 41.2 ;
        END
    END SEL6
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 5.955 40.87 6.155 41.2 ;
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
            RECT 0.03 0.03 0.33 41.17 ;
            RECT 0.03 0.03 147.085 0.33 ;
            RECT 0.03 40.87 147.085 41.17 ;
            RECT 1.75 0.68 1.96 3.46 ;
            RECT 1.75 3.2 12.34 3.46 ;
            RECT 1.75 4.08 1.96 6.86 ;
            RECT 1.75 6.6 12.34 6.86 ;
            RECT 1.75 7.48 1.96 10.26 ;
            RECT 1.75 10 12.34 10.26 ;
            RECT 1.75 10.88 1.96 13.66 ;
            RECT 1.75 13.4 12.34 13.66 ;
            RECT 1.75 14.28 1.96 17.06 ;
            RECT 1.75 16.8 12.34 17.06 ;
            RECT 1.75 17.68 1.96 22.07 ;
            RECT 1.75 23.13 1.96 25.02 ;
            RECT 1.75 26.08 1.96 28.41 ;
            RECT 1.75 28.15 12.34 28.41 ;
            RECT 1.75 29.03 1.96 31.36 ;
            RECT 1.75 31.1 12.34 31.36 ;
            RECT 1.75 31.98 1.96 34.31 ;
            RECT 1.75 34.05 12.34 34.31 ;
            RECT 1.75 34.93 1.96 37.26 ;
            RECT 1.75 37 12.34 37.26 ;
            RECT 1.75 37.88 1.96 40.21 ;
            RECT 1.75 39.95 12.34 40.21 ;
            RECT 1.935 22.25 2.285 22.51 ;
            RECT 1.98 22.25 2.24 22.54 ;
            RECT 2.215 25.2 6.34 25.46 ;
            RECT 2.26 17.68 2.47 22.07 ;
            RECT 2.77 17.68 2.98 22.07 ;
            RECT 2.955 22.25 3.305 22.51 ;
            RECT 3 22.25 3.26 22.95 ;
            RECT 3.28 17.68 3.49 22.07 ;
            RECT 3.79 17.68 4 22.07 ;
            RECT 3.915 25.2 4.175 25.49 ;
            RECT 3.975 22.25 4.325 22.51 ;
            RECT 4.02 22.25 4.28 22.54 ;
            RECT 4.3 17.68 4.51 22.07 ;
            RECT 5.22 17.68 5.43 22.07 ;
            RECT 5.405 22.25 5.755 22.51 ;
            RECT 5.45 22.25 5.71 22.95 ;
            RECT 5.73 17.68 5.94 22.07 ;
            RECT 6.13 23.13 6.34 25.46 ;
            RECT 6.24 17.68 6.45 22.07 ;
            RECT 6.425 22.25 6.775 22.51 ;
            RECT 6.47 22.25 6.73 22.54 ;
            RECT 6.64 23.13 6.85 25.02 ;
            RECT 6.75 17.68 6.96 22.07 ;
            RECT 7.105 25.2 11.23 25.46 ;
            RECT 7.26 17.68 7.47 22.07 ;
            RECT 8.11 17.68 8.32 22.07 ;
            RECT 8.295 22.25 8.645 22.51 ;
            RECT 8.34 22.25 8.6 22.54 ;
            RECT 8.62 17.68 8.83 22.07 ;
            RECT 8.805 25.2 9.065 25.49 ;
            RECT 9.13 17.68 9.34 22.07 ;
            RECT 9.315 22.25 9.665 22.51 ;
            RECT 9.36 22.25 9.62 22.54 ;
            RECT 9.64 17.68 9.85 22.07 ;
            RECT 10.15 17.68 10.36 22.07 ;
            RECT 10.335 22.25 10.685 22.51 ;
            RECT 10.38 22.25 10.64 22.95 ;
            RECT 10.66 17.68 10.87 22.07 ;
            RECT 11.02 23.13 11.23 25.46 ;
            RECT 11.17 17.68 11.38 22.07 ;
            RECT 11.355 22.25 11.705 22.51 ;
            RECT 11.4 22.25 11.66 22.54 ;
            RECT 11.53 23.13 11.74 25.02 ;
            RECT 11.68 17.68 11.89 22.07 ;
            RECT 12.04 23.13 12.25 25.02 ;
            RECT 12.13 0.68 12.34 3.46 ;
            RECT 12.13 4.08 12.34 6.86 ;
            RECT 12.13 7.48 12.34 10.26 ;
            RECT 12.13 10.88 12.34 13.66 ;
            RECT 12.13 14.28 12.34 17.06 ;
            RECT 12.13 26.08 12.34 28.41 ;
            RECT 12.13 29.03 12.34 31.36 ;
            RECT 12.13 31.98 12.34 34.31 ;
            RECT 12.13 34.93 12.34 37.26 ;
            RECT 12.13 37.88 12.34 40.21 ;
            RECT 12.505 25.2 16.63 25.46 ;
            RECT 12.6 17.68 12.81 22.07 ;
            RECT 12.64 0.68 12.85 3.02 ;
            RECT 12.64 4.08 12.85 6.42 ;
            RECT 12.64 7.48 12.85 9.82 ;
            RECT 12.64 10.88 12.85 13.22 ;
            RECT 12.64 14.28 12.85 16.62 ;
            RECT 12.64 26.08 12.85 27.97 ;
            RECT 12.64 29.03 12.85 30.92 ;
            RECT 12.64 31.98 12.85 33.87 ;
            RECT 12.64 34.93 12.85 36.82 ;
            RECT 12.64 37.88 12.85 39.77 ;
            RECT 12.785 22.25 13.135 22.51 ;
            RECT 12.83 22.25 13.09 22.95 ;
            RECT 13.045 3.2 22.825 3.46 ;
            RECT 13.045 6.6 22.825 6.86 ;
            RECT 13.045 10 22.825 10.26 ;
            RECT 13.045 13.4 22.825 13.66 ;
            RECT 13.045 16.8 22.825 17.06 ;
            RECT 13.045 28.15 23.23 28.41 ;
            RECT 13.045 31.1 22.825 31.36 ;
            RECT 13.045 34.05 23.23 34.31 ;
            RECT 13.045 37 23.23 37.26 ;
            RECT 13.045 39.95 22.825 40.21 ;
            RECT 13.11 17.68 13.32 22.07 ;
            RECT 13.62 17.68 13.83 22.07 ;
            RECT 13.805 22.25 14.155 22.51 ;
            RECT 13.85 22.25 14.11 22.54 ;
            RECT 14.13 17.68 14.34 22.07 ;
            RECT 14.205 25.2 14.465 25.49 ;
            RECT 14.64 17.68 14.85 22.07 ;
            RECT 15.49 17.68 15.7 22.07 ;
            RECT 15.675 22.25 16.025 22.51 ;
            RECT 15.72 22.25 15.98 22.54 ;
            RECT 16 17.68 16.21 22.07 ;
            RECT 16.42 23.13 16.63 25.46 ;
            RECT 16.51 17.68 16.72 22.07 ;
            RECT 16.695 22.25 17.045 22.51 ;
            RECT 16.74 22.25 17 22.54 ;
            RECT 16.93 23.13 17.14 25.02 ;
            RECT 17.02 17.68 17.23 22.07 ;
            RECT 17.395 25.2 21.52 25.46 ;
            RECT 17.53 17.68 17.74 22.07 ;
            RECT 17.715 22.25 18.065 22.51 ;
            RECT 17.76 22.25 18.02 22.95 ;
            RECT 17.805 3.2 18.065 3.49 ;
            RECT 17.805 6.6 18.065 6.89 ;
            RECT 17.805 10 18.065 10.29 ;
            RECT 17.805 13.4 18.065 13.69 ;
            RECT 17.805 16.8 18.065 17.09 ;
            RECT 17.805 31.1 18.065 31.39 ;
            RECT 17.805 39.95 18.065 40.24 ;
            RECT 18.04 17.68 18.25 22.07 ;
            RECT 18.55 17.68 18.76 22.07 ;
            RECT 18.735 22.25 19.085 22.51 ;
            RECT 18.78 22.25 19.04 22.54 ;
            RECT 19.06 17.68 19.27 22.07 ;
            RECT 19.095 25.2 19.355 25.49 ;
            RECT 19.98 17.68 20.19 22.07 ;
            RECT 20.165 22.25 20.515 22.51 ;
            RECT 20.21 22.25 20.47 22.95 ;
            RECT 20.49 17.68 20.7 22.07 ;
            RECT 21 17.68 21.21 22.07 ;
            RECT 21.185 22.25 21.535 22.51 ;
            RECT 21.23 22.25 21.49 22.54 ;
            RECT 21.31 23.13 21.52 25.46 ;
            RECT 21.51 17.68 21.72 22.07 ;
            RECT 21.82 23.13 22.03 25.02 ;
            RECT 22.02 17.68 22.23 22.07 ;
            RECT 22.285 25.2 25.945 25.46 ;
            RECT 22.87 17.68 23.08 22.07 ;
            RECT 23.02 0.68 23.23 3.02 ;
            RECT 23.02 4.08 23.23 6.42 ;
            RECT 23.02 7.48 23.23 9.82 ;
            RECT 23.02 10.88 23.23 13.22 ;
            RECT 23.02 14.28 23.23 16.62 ;
            RECT 23.02 26.08 23.23 28.41 ;
            RECT 23.02 29.03 23.23 30.92 ;
            RECT 23.02 31.98 23.23 34.31 ;
            RECT 23.02 34.93 23.23 37.26 ;
            RECT 23.02 37.88 23.23 39.77 ;
            RECT 23.055 22.25 23.405 22.51 ;
            RECT 23.1 22.25 23.36 22.54 ;
            RECT 23.38 17.68 23.59 22.07 ;
            RECT 23.53 0.68 23.74 3.02 ;
            RECT 23.53 4.08 23.74 6.42 ;
            RECT 23.53 7.48 23.74 9.82 ;
            RECT 23.53 10.88 23.74 13.22 ;
            RECT 23.53 14.28 23.74 16.62 ;
            RECT 23.53 26.08 23.74 27.97 ;
            RECT 23.53 29.03 23.74 30.92 ;
            RECT 23.53 31.98 23.74 33.87 ;
            RECT 23.53 34.93 23.74 36.82 ;
            RECT 23.53 37.88 23.74 39.77 ;
            RECT 23.89 17.68 24.1 22.07 ;
            RECT 23.935 3.2 33.715 3.46 ;
            RECT 23.935 6.6 33.715 6.86 ;
            RECT 23.935 10 33.715 10.26 ;
            RECT 23.935 13.4 33.715 13.66 ;
            RECT 23.935 16.8 33.715 17.06 ;
            RECT 23.935 28.15 34.12 28.41 ;
            RECT 23.935 31.1 33.715 31.36 ;
            RECT 23.935 34.05 33.715 34.31 ;
            RECT 23.935 37 34.12 37.26 ;
            RECT 23.935 39.95 34.12 40.21 ;
            RECT 23.985 25.2 24.245 25.49 ;
            RECT 24.075 22.25 24.425 22.51 ;
            RECT 24.12 22.25 24.38 22.54 ;
            RECT 24.4 17.68 24.61 22.07 ;
            RECT 24.91 17.68 25.12 22.07 ;
            RECT 25.095 22.25 25.445 22.51 ;
            RECT 25.14 22.25 25.4 22.95 ;
            RECT 25.42 17.68 25.63 22.07 ;
            RECT 25.93 17.68 26.14 22.07 ;
            RECT 26.115 22.25 26.465 22.51 ;
            RECT 26.16 22.25 26.42 22.54 ;
            RECT 26.2 23.13 26.41 25.02 ;
            RECT 26.44 17.68 26.65 22.07 ;
            RECT 26.71 23.13 26.92 25.02 ;
            RECT 27.175 25.2 30.835 25.46 ;
            RECT 27.36 17.68 27.57 22.07 ;
            RECT 27.545 22.25 27.895 22.51 ;
            RECT 27.59 22.25 27.85 22.95 ;
            RECT 27.87 17.68 28.08 22.07 ;
            RECT 28.38 17.68 28.59 22.07 ;
            RECT 28.565 22.25 28.915 22.51 ;
            RECT 28.61 22.25 28.87 22.54 ;
            RECT 28.695 3.2 28.955 3.49 ;
            RECT 28.695 6.6 28.955 6.89 ;
            RECT 28.695 10 28.955 10.7 ;
            RECT 28.695 13.4 28.955 13.69 ;
            RECT 28.695 16.8 28.955 17.5 ;
            RECT 28.695 31.1 28.955 31.39 ;
            RECT 28.695 34.05 28.955 34.75 ;
            RECT 28.875 25.2 29.135 25.49 ;
            RECT 28.89 17.68 29.1 22.07 ;
            RECT 29.4 17.68 29.61 22.07 ;
            RECT 30.25 17.68 30.46 22.07 ;
            RECT 30.435 22.25 30.785 22.51 ;
            RECT 30.48 22.25 30.74 22.54 ;
            RECT 30.76 17.68 30.97 22.07 ;
            RECT 31.09 23.13 31.3 25.02 ;
            RECT 31.27 17.68 31.48 22.07 ;
            RECT 31.455 22.25 31.805 22.51 ;
            RECT 31.5 22.25 31.76 22.95 ;
            RECT 31.6 23.13 31.81 25.02 ;
            RECT 31.78 17.68 31.99 22.07 ;
            RECT 32.11 23.13 32.32 25.02 ;
            RECT 32.575 25.2 36.235 25.46 ;
            RECT 32.7 17.68 32.91 22.07 ;
            RECT 32.885 22.25 33.235 22.51 ;
            RECT 32.93 22.25 33.19 22.95 ;
            RECT 33.21 17.68 33.42 22.07 ;
            RECT 33.72 17.68 33.93 22.07 ;
            RECT 33.91 0.68 34.12 3.02 ;
            RECT 33.91 4.08 34.12 6.42 ;
            RECT 33.91 7.48 34.12 9.82 ;
            RECT 33.91 10.88 34.12 13.22 ;
            RECT 33.91 14.28 34.12 16.62 ;
            RECT 33.91 26.08 34.12 28.41 ;
            RECT 33.91 29.03 34.12 30.92 ;
            RECT 33.91 31.98 34.12 33.87 ;
            RECT 33.91 34.93 34.12 37.26 ;
            RECT 33.91 37.88 34.12 40.21 ;
            RECT 34.175 22.25 38.855 22.51 ;
            RECT 34.275 25.2 34.535 25.49 ;
            RECT 34.42 0.68 34.63 3.02 ;
            RECT 34.42 4.08 34.63 6.42 ;
            RECT 34.42 7.48 34.63 9.82 ;
            RECT 34.42 10.88 34.63 13.22 ;
            RECT 34.42 14.28 34.63 16.62 ;
            RECT 34.42 26.08 34.63 27.97 ;
            RECT 34.42 29.03 34.63 30.92 ;
            RECT 34.42 31.98 34.63 33.87 ;
            RECT 34.42 34.93 34.63 36.82 ;
            RECT 34.42 37.88 34.63 39.77 ;
            RECT 34.825 3.2 44.605 3.46 ;
            RECT 34.825 6.6 44.605 6.86 ;
            RECT 34.825 10 44.605 10.26 ;
            RECT 34.825 13.4 44.605 13.66 ;
            RECT 34.825 16.8 44.605 17.06 ;
            RECT 34.825 28.15 45.01 28.41 ;
            RECT 34.825 31.1 44.605 31.36 ;
            RECT 34.825 34.05 44.605 34.31 ;
            RECT 34.825 37 45.01 37.26 ;
            RECT 34.825 39.95 45.01 40.21 ;
            RECT 36.385 22.25 36.645 22.54 ;
            RECT 36.49 23.13 36.7 25.02 ;
            RECT 37 23.13 37.21 25.02 ;
            RECT 37.465 25.2 41.125 25.46 ;
            RECT 39.1 17.68 39.31 22.07 ;
            RECT 39.165 25.2 39.425 25.49 ;
            RECT 39.585 3.2 39.845 3.49 ;
            RECT 39.585 6.6 39.845 6.89 ;
            RECT 39.585 10 39.845 10.7 ;
            RECT 39.585 13.4 39.845 13.69 ;
            RECT 39.585 16.8 39.845 17.5 ;
            RECT 39.585 31.1 39.845 31.39 ;
            RECT 39.585 34.05 39.845 34.34 ;
            RECT 39.61 17.68 39.82 22.07 ;
            RECT 40.46 17.68 40.67 22.07 ;
            RECT 40.645 22.25 40.995 22.51 ;
            RECT 40.69 22.25 40.95 22.54 ;
            RECT 40.97 17.68 41.18 22.07 ;
            RECT 41.38 23.13 41.59 25.02 ;
            RECT 41.48 17.68 41.69 22.07 ;
            RECT 41.665 22.25 42.015 22.51 ;
            RECT 41.71 22.25 41.97 22.54 ;
            RECT 41.89 23.13 42.1 25.02 ;
            RECT 41.99 17.68 42.2 22.07 ;
            RECT 42.355 25.2 46.015 25.46 ;
            RECT 42.5 17.68 42.71 22.07 ;
            RECT 42.685 22.25 43.035 22.51 ;
            RECT 42.73 22.25 42.99 22.54 ;
            RECT 43.01 17.68 43.22 22.07 ;
            RECT 43.52 17.68 43.73 22.07 ;
            RECT 43.705 22.25 44.055 22.51 ;
            RECT 43.75 22.25 44.01 22.54 ;
            RECT 44.03 17.68 44.24 22.07 ;
            RECT 44.055 25.2 44.315 25.49 ;
            RECT 44.54 17.68 44.75 22.07 ;
            RECT 44.725 22.25 45.075 22.51 ;
            RECT 44.77 22.25 45.03 22.54 ;
            RECT 44.8 0.68 45.01 3.02 ;
            RECT 44.8 4.08 45.01 6.42 ;
            RECT 44.8 7.48 45.01 9.82 ;
            RECT 44.8 10.88 45.01 13.22 ;
            RECT 44.8 14.28 45.01 16.62 ;
            RECT 44.8 26.08 45.01 28.41 ;
            RECT 44.8 29.03 45.01 30.92 ;
            RECT 44.8 31.98 45.01 33.87 ;
            RECT 44.8 34.93 45.01 37.26 ;
            RECT 44.8 37.88 45.01 40.21 ;
            RECT 45.05 17.68 45.26 22.07 ;
            RECT 45.31 0.68 45.52 3.02 ;
            RECT 45.31 4.08 45.52 6.42 ;
            RECT 45.31 7.48 45.52 10.26 ;
            RECT 45.31 10 55.9 10.26 ;
            RECT 45.31 10.88 45.52 13.22 ;
            RECT 45.31 14.28 45.52 16.62 ;
            RECT 45.31 26.08 45.52 27.97 ;
            RECT 45.31 29.03 45.52 30.92 ;
            RECT 45.31 31.98 45.52 34.31 ;
            RECT 45.31 34.05 55.9 34.31 ;
            RECT 45.31 34.93 45.52 36.82 ;
            RECT 45.31 37.88 45.52 39.77 ;
            RECT 45.56 17.68 45.77 22.07 ;
            RECT 45.715 3.2 55.495 3.46 ;
            RECT 45.715 6.6 55.495 6.86 ;
            RECT 45.715 13.4 55.495 13.66 ;
            RECT 45.715 16.8 55.495 17.06 ;
            RECT 45.715 28.15 55.9 28.41 ;
            RECT 45.715 31.1 55.495 31.36 ;
            RECT 45.715 37 55.9 37.26 ;
            RECT 45.715 39.95 55.9 40.21 ;
            RECT 45.745 22.25 46.095 22.51 ;
            RECT 45.79 22.25 46.05 22.54 ;
            RECT 46.07 17.68 46.28 22.07 ;
            RECT 46.27 23.13 46.48 25.02 ;
            RECT 46.58 17.68 46.79 22.07 ;
            RECT 46.765 22.25 47.115 22.51 ;
            RECT 46.78 23.13 46.99 25.02 ;
            RECT 46.81 22.25 47.07 22.95 ;
            RECT 47.09 17.68 47.3 22.07 ;
            RECT 47.245 25.2 50.905 25.46 ;
            RECT 47.6 17.68 47.81 22.07 ;
            RECT 47.785 22.25 48.135 22.51 ;
            RECT 47.83 22.25 48.09 22.54 ;
            RECT 48.11 17.68 48.32 22.07 ;
            RECT 48.945 25.2 49.205 25.49 ;
            RECT 49.03 17.68 49.24 22.07 ;
            RECT 49.215 22.25 49.565 22.51 ;
            RECT 49.26 22.25 49.52 22.95 ;
            RECT 49.54 17.68 49.75 22.07 ;
            RECT 50.05 17.68 50.26 22.07 ;
            RECT 50.235 22.25 50.585 22.51 ;
            RECT 50.28 22.25 50.54 22.54 ;
            RECT 50.475 3.2 50.735 3.49 ;
            RECT 50.475 6.6 50.735 6.89 ;
            RECT 50.475 13.4 50.735 13.69 ;
            RECT 50.475 16.8 50.735 17.5 ;
            RECT 50.475 31.1 50.735 31.39 ;
            RECT 50.56 17.68 50.77 22.07 ;
            RECT 51.07 17.68 51.28 22.07 ;
            RECT 51.16 23.13 51.37 25.02 ;
            RECT 51.67 23.13 51.88 25.02 ;
            RECT 51.92 17.68 52.13 22.07 ;
            RECT 52.105 22.25 52.455 22.51 ;
            RECT 52.15 22.25 52.41 22.54 ;
            RECT 52.18 23.13 52.39 25.02 ;
            RECT 52.43 17.68 52.64 22.07 ;
            RECT 52.645 25.2 56.305 25.46 ;
            RECT 52.94 17.68 53.15 22.07 ;
            RECT 53.125 22.25 53.475 22.51 ;
            RECT 53.17 22.25 53.43 22.95 ;
            RECT 53.45 17.68 53.66 22.07 ;
            RECT 54.345 25.2 54.605 25.49 ;
            RECT 54.37 17.68 54.58 22.07 ;
            RECT 54.555 22.25 54.905 22.51 ;
            RECT 54.6 22.25 54.86 22.95 ;
            RECT 54.88 17.68 55.09 22.07 ;
            RECT 55.39 17.68 55.6 22.07 ;
            RECT 55.69 0.68 55.9 3.02 ;
            RECT 55.69 4.08 55.9 6.42 ;
            RECT 55.69 7.48 55.9 10.26 ;
            RECT 55.69 10.88 55.9 13.22 ;
            RECT 55.69 14.28 55.9 16.62 ;
            RECT 55.69 26.08 55.9 28.41 ;
            RECT 55.69 29.03 55.9 30.92 ;
            RECT 55.69 31.98 55.9 34.31 ;
            RECT 55.69 34.93 55.9 37.26 ;
            RECT 55.69 37.88 55.9 40.21 ;
            RECT 55.845 22.25 60.525 22.51 ;
            RECT 56.2 0.68 56.41 3.02 ;
            RECT 56.2 4.08 56.41 6.42 ;
            RECT 56.2 7.48 56.41 10.26 ;
            RECT 56.2 10 66.79 10.26 ;
            RECT 56.2 10.88 56.41 13.22 ;
            RECT 56.2 14.28 56.41 16.62 ;
            RECT 56.2 26.08 56.41 27.97 ;
            RECT 56.2 29.03 56.41 30.92 ;
            RECT 56.2 31.98 56.41 34.31 ;
            RECT 56.2 34.05 66.79 34.31 ;
            RECT 56.2 34.93 56.41 36.82 ;
            RECT 56.2 37.88 56.41 39.77 ;
            RECT 56.56 23.13 56.77 25.02 ;
            RECT 56.605 3.2 66.385 3.46 ;
            RECT 56.605 6.6 66.385 6.86 ;
            RECT 56.605 13.4 66.385 13.66 ;
            RECT 56.605 16.8 66.385 17.06 ;
            RECT 56.605 28.15 66.79 28.41 ;
            RECT 56.605 31.1 66.79 31.36 ;
            RECT 56.605 37 66.79 37.26 ;
            RECT 56.605 39.95 66.79 40.21 ;
            RECT 57.07 23.13 57.28 25.02 ;
            RECT 57.535 25.2 61.195 25.46 ;
            RECT 58.055 22.25 58.315 22.54 ;
            RECT 59.235 25.2 59.495 25.49 ;
            RECT 60.77 17.68 60.98 22.07 ;
            RECT 61.28 17.68 61.49 22.07 ;
            RECT 61.365 3.2 61.625 3.49 ;
            RECT 61.365 6.6 61.625 6.89 ;
            RECT 61.365 13.4 61.625 14.1 ;
            RECT 61.365 16.8 61.625 17.5 ;
            RECT 61.45 23.13 61.66 25.02 ;
            RECT 61.96 23.13 62.17 25.02 ;
            RECT 62.13 17.68 62.34 22.07 ;
            RECT 62.315 22.25 62.665 22.51 ;
            RECT 62.36 22.25 62.62 22.54 ;
            RECT 62.425 25.2 66.085 25.46 ;
            RECT 62.64 17.68 62.85 22.07 ;
            RECT 63.15 17.68 63.36 22.07 ;
            RECT 63.335 22.25 63.685 22.51 ;
            RECT 63.38 22.25 63.64 22.54 ;
            RECT 63.66 17.68 63.87 22.07 ;
            RECT 64.125 25.2 64.385 25.49 ;
            RECT 64.17 17.68 64.38 22.07 ;
            RECT 64.355 22.25 64.705 22.51 ;
            RECT 64.4 22.25 64.66 22.54 ;
            RECT 64.68 17.68 64.89 22.07 ;
            RECT 65.19 17.68 65.4 22.07 ;
            RECT 65.375 22.25 65.725 22.51 ;
            RECT 65.42 22.25 65.68 22.54 ;
            RECT 65.7 17.68 65.91 22.07 ;
            RECT 66.21 17.68 66.42 22.07 ;
            RECT 66.34 23.13 66.55 25.02 ;
            RECT 66.395 22.25 66.745 22.51 ;
            RECT 66.44 22.25 66.7 22.54 ;
            RECT 66.58 0.68 66.79 3.02 ;
            RECT 66.58 4.08 66.79 6.42 ;
            RECT 66.58 7.48 66.79 10.26 ;
            RECT 66.58 10.88 66.79 13.22 ;
            RECT 66.58 14.28 66.79 16.62 ;
            RECT 66.58 26.08 66.79 28.41 ;
            RECT 66.58 29.03 66.79 31.36 ;
            RECT 66.58 31.98 66.79 34.31 ;
            RECT 66.58 34.93 66.79 37.26 ;
            RECT 66.58 37.88 66.79 40.21 ;
            RECT 66.72 17.68 66.93 22.07 ;
            RECT 66.85 23.13 67.06 25.02 ;
            RECT 67.09 0.68 67.3 3.02 ;
            RECT 67.09 4.08 67.3 6.42 ;
            RECT 67.09 7.48 67.3 9.82 ;
            RECT 67.09 10.88 67.3 13.66 ;
            RECT 67.09 13.4 77.68 13.66 ;
            RECT 67.09 14.28 67.3 16.62 ;
            RECT 67.09 26.08 67.3 27.97 ;
            RECT 67.09 29.03 67.3 30.92 ;
            RECT 67.09 31.98 67.3 33.87 ;
            RECT 67.09 34.93 67.3 36.82 ;
            RECT 67.09 37.88 67.3 39.77 ;
            RECT 67.23 17.68 67.44 22.07 ;
            RECT 67.315 25.2 70.975 25.46 ;
            RECT 67.415 22.25 67.765 22.51 ;
            RECT 67.46 22.25 67.72 22.54 ;
            RECT 67.495 3.2 77.275 3.46 ;
            RECT 67.495 6.6 77.275 6.86 ;
            RECT 67.495 10 77.275 10.26 ;
            RECT 67.495 16.8 77.275 17.06 ;
            RECT 67.495 28.15 77.68 28.41 ;
            RECT 67.495 31.1 77.68 31.36 ;
            RECT 67.495 34.05 77.275 34.31 ;
            RECT 67.495 37 77.275 37.26 ;
            RECT 67.495 39.95 77.68 40.21 ;
            RECT 67.74 17.68 67.95 22.07 ;
            RECT 68.25 17.68 68.46 22.07 ;
            RECT 68.435 22.25 68.785 22.51 ;
            RECT 68.48 22.25 68.74 22.54 ;
            RECT 68.76 17.68 68.97 22.07 ;
            RECT 69.015 25.2 69.275 25.9 ;
            RECT 69.27 17.68 69.48 22.07 ;
            RECT 69.455 22.25 69.805 22.51 ;
            RECT 69.5 22.25 69.76 22.54 ;
            RECT 69.78 17.68 69.99 22.07 ;
            RECT 70.29 17.68 70.5 22.07 ;
            RECT 70.475 22.25 70.825 22.51 ;
            RECT 70.52 22.25 70.78 22.54 ;
            RECT 70.8 17.68 71.01 22.07 ;
            RECT 71.23 23.13 71.44 25.02 ;
            RECT 71.31 17.68 71.52 22.07 ;
            RECT 71.495 22.25 71.845 22.51 ;
            RECT 71.54 22.25 71.8 22.54 ;
            RECT 71.74 23.13 71.95 25.02 ;
            RECT 71.82 17.68 72.03 22.07 ;
            RECT 72.25 23.13 72.46 25.02 ;
            RECT 72.255 3.2 72.515 3.49 ;
            RECT 72.255 6.6 72.515 6.89 ;
            RECT 72.255 10 72.515 10.7 ;
            RECT 72.255 16.8 72.515 17.5 ;
            RECT 72.255 34.05 72.515 34.75 ;
            RECT 72.255 37 72.515 37.7 ;
            RECT 72.33 17.68 72.54 22.07 ;
            RECT 72.515 22.25 72.865 22.51 ;
            RECT 72.56 22.25 72.82 22.54 ;
            RECT 72.715 25.2 76.375 25.46 ;
            RECT 72.84 17.68 73.05 22.07 ;
            RECT 73.35 17.68 73.56 22.07 ;
            RECT 73.535 22.25 73.885 22.51 ;
            RECT 73.58 22.25 73.84 22.95 ;
            RECT 73.86 17.68 74.07 22.07 ;
            RECT 74.37 17.68 74.58 22.07 ;
            RECT 74.415 25.2 74.675 25.9 ;
            RECT 74.555 22.25 74.905 22.51 ;
            RECT 74.6 22.25 74.86 22.54 ;
            RECT 74.88 17.68 75.09 22.07 ;
            RECT 75.8 17.68 76.01 22.07 ;
            RECT 75.985 22.25 76.335 22.51 ;
            RECT 76.03 22.25 76.29 22.95 ;
            RECT 76.31 17.68 76.52 22.07 ;
            RECT 76.63 23.13 76.84 25.02 ;
            RECT 76.82 17.68 77.03 22.07 ;
            RECT 77.005 22.25 77.355 22.51 ;
            RECT 77.05 22.25 77.31 22.54 ;
            RECT 77.14 23.13 77.35 25.02 ;
            RECT 77.33 17.68 77.54 22.07 ;
            RECT 77.47 0.68 77.68 3.02 ;
            RECT 77.47 4.08 77.68 6.42 ;
            RECT 77.47 7.48 77.68 9.82 ;
            RECT 77.47 10.88 77.68 13.66 ;
            RECT 77.47 14.28 77.68 16.62 ;
            RECT 77.47 26.08 77.68 28.41 ;
            RECT 77.47 29.03 77.68 31.36 ;
            RECT 77.47 31.98 77.68 33.87 ;
            RECT 77.47 34.93 77.68 36.82 ;
            RECT 77.47 37.88 77.68 40.21 ;
            RECT 77.605 25.2 81.265 25.46 ;
            RECT 77.84 17.68 78.05 22.07 ;
            RECT 77.98 0.68 78.19 3.02 ;
            RECT 77.98 4.08 78.19 6.42 ;
            RECT 77.98 7.48 78.19 10.26 ;
            RECT 77.98 10 88.57 10.26 ;
            RECT 77.98 10.88 78.19 13.22 ;
            RECT 77.98 14.28 78.19 16.62 ;
            RECT 77.98 26.08 78.19 27.97 ;
            RECT 77.98 29.03 78.19 30.92 ;
            RECT 77.98 31.98 78.19 34.31 ;
            RECT 77.98 34.05 88.57 34.31 ;
            RECT 77.98 34.93 78.19 36.82 ;
            RECT 77.98 37.88 78.19 39.77 ;
            RECT 78.385 3.2 88.165 3.46 ;
            RECT 78.385 6.6 88.165 6.86 ;
            RECT 78.385 13.4 88.165 13.66 ;
            RECT 78.385 16.8 88.165 17.06 ;
            RECT 78.385 28.15 88.57 28.41 ;
            RECT 78.385 31.1 88.57 31.36 ;
            RECT 78.385 37 88.57 37.26 ;
            RECT 78.385 39.95 88.57 40.21 ;
            RECT 78.69 17.68 78.9 22.07 ;
            RECT 78.875 22.25 79.225 22.51 ;
            RECT 78.92 22.25 79.18 22.54 ;
            RECT 79.2 17.68 79.41 22.07 ;
            RECT 79.305 25.2 79.565 25.49 ;
            RECT 79.71 17.68 79.92 22.07 ;
            RECT 79.895 22.25 80.245 22.51 ;
            RECT 79.94 22.25 80.2 22.95 ;
            RECT 80.22 17.68 80.43 22.07 ;
            RECT 81.14 17.68 81.35 22.07 ;
            RECT 81.325 22.25 81.675 22.51 ;
            RECT 81.37 22.25 81.63 22.95 ;
            RECT 81.52 23.13 81.73 25.02 ;
            RECT 81.65 17.68 81.86 22.07 ;
            RECT 82.03 23.13 82.24 25.02 ;
            RECT 82.16 17.68 82.37 22.07 ;
            RECT 82.495 25.2 86.155 25.46 ;
            RECT 82.615 22.25 87.295 22.51 ;
            RECT 83.145 3.2 83.405 3.49 ;
            RECT 83.145 6.6 83.405 6.89 ;
            RECT 83.145 13.4 83.405 14.1 ;
            RECT 83.145 16.8 83.405 17.5 ;
            RECT 84.195 25.2 84.455 25.49 ;
            RECT 84.825 22.25 85.085 22.54 ;
            RECT 86.41 23.13 86.62 25.02 ;
            RECT 86.92 23.13 87.13 25.02 ;
            RECT 87.385 25.2 91.045 25.46 ;
            RECT 87.54 17.68 87.75 22.07 ;
            RECT 88.05 17.68 88.26 22.07 ;
            RECT 88.36 0.68 88.57 3.02 ;
            RECT 88.36 4.08 88.57 6.42 ;
            RECT 88.36 7.48 88.57 10.26 ;
            RECT 88.36 10.88 88.57 13.22 ;
            RECT 88.36 14.28 88.57 16.62 ;
            RECT 88.36 26.08 88.57 28.41 ;
            RECT 88.36 29.03 88.57 31.36 ;
            RECT 88.36 31.98 88.57 34.31 ;
            RECT 88.36 34.93 88.57 37.26 ;
            RECT 88.36 37.88 88.57 40.21 ;
            RECT 88.87 0.68 89.08 3.02 ;
            RECT 88.87 4.08 89.08 6.42 ;
            RECT 88.87 7.48 89.08 10.26 ;
            RECT 88.87 10 99.46 10.26 ;
            RECT 88.87 10.88 89.08 13.22 ;
            RECT 88.87 14.28 89.08 16.62 ;
            RECT 88.87 26.08 89.08 27.97 ;
            RECT 88.87 29.03 89.08 30.92 ;
            RECT 88.87 31.98 89.08 34.31 ;
            RECT 88.87 34.05 99.46 34.31 ;
            RECT 88.87 34.93 89.08 36.82 ;
            RECT 88.87 37.88 89.08 39.77 ;
            RECT 88.9 17.68 89.11 22.07 ;
            RECT 89.085 22.25 89.435 22.51 ;
            RECT 89.085 25.2 89.345 25.9 ;
            RECT 89.13 22.25 89.39 22.54 ;
            RECT 89.275 3.2 99.055 3.46 ;
            RECT 89.275 6.6 99.055 6.86 ;
            RECT 89.275 13.4 99.055 13.66 ;
            RECT 89.275 16.8 99.055 17.06 ;
            RECT 89.275 28.15 99.46 28.41 ;
            RECT 89.275 31.1 99.46 31.36 ;
            RECT 89.275 37 99.055 37.26 ;
            RECT 89.275 39.95 99.46 40.21 ;
            RECT 89.41 17.68 89.62 22.07 ;
            RECT 89.92 17.68 90.13 22.07 ;
            RECT 90.105 22.25 90.455 22.51 ;
            RECT 90.15 22.25 90.41 22.54 ;
            RECT 90.43 17.68 90.64 22.07 ;
            RECT 90.94 17.68 91.15 22.07 ;
            RECT 91.125 22.25 91.475 22.51 ;
            RECT 91.17 22.25 91.43 22.54 ;
            RECT 91.3 23.13 91.51 25.02 ;
            RECT 91.45 17.68 91.66 22.07 ;
            RECT 91.81 23.13 92.02 25.02 ;
            RECT 91.96 17.68 92.17 22.07 ;
            RECT 92.145 22.25 92.495 22.51 ;
            RECT 92.19 22.25 92.45 22.54 ;
            RECT 92.32 23.13 92.53 25.02 ;
            RECT 92.47 17.68 92.68 22.07 ;
            RECT 92.785 25.2 96.445 25.46 ;
            RECT 92.98 17.68 93.19 22.07 ;
            RECT 93.165 22.25 93.515 22.51 ;
            RECT 93.21 22.25 93.47 22.54 ;
            RECT 93.49 17.68 93.7 22.07 ;
            RECT 94 17.68 94.21 22.07 ;
            RECT 94.035 3.2 94.295 3.49 ;
            RECT 94.035 6.6 94.295 7.3 ;
            RECT 94.035 13.4 94.295 14.1 ;
            RECT 94.035 16.8 94.295 17.5 ;
            RECT 94.035 37 94.295 37.29 ;
            RECT 94.185 22.25 94.535 22.51 ;
            RECT 94.23 22.25 94.49 22.54 ;
            RECT 94.485 25.2 94.745 25.9 ;
            RECT 94.51 17.68 94.72 22.07 ;
            RECT 95.02 17.68 95.23 22.07 ;
            RECT 95.205 22.25 95.555 22.51 ;
            RECT 95.25 22.25 95.51 22.54 ;
            RECT 95.53 17.68 95.74 22.07 ;
            RECT 96.04 17.68 96.25 22.07 ;
            RECT 96.225 22.25 96.575 22.51 ;
            RECT 96.27 22.25 96.53 22.54 ;
            RECT 96.55 17.68 96.76 22.07 ;
            RECT 96.7 23.13 96.91 25.02 ;
            RECT 97.06 17.68 97.27 22.07 ;
            RECT 97.21 23.13 97.42 25.02 ;
            RECT 97.245 22.25 97.595 22.51 ;
            RECT 97.29 22.25 97.55 22.54 ;
            RECT 97.57 17.68 97.78 22.07 ;
            RECT 97.675 25.2 101.335 25.46 ;
            RECT 98.08 17.68 98.29 22.07 ;
            RECT 98.265 22.25 98.615 22.51 ;
            RECT 98.31 22.25 98.57 22.54 ;
            RECT 98.59 17.68 98.8 22.07 ;
            RECT 99.1 17.68 99.31 22.07 ;
            RECT 99.25 0.68 99.46 3.02 ;
            RECT 99.25 4.08 99.46 6.42 ;
            RECT 99.25 7.48 99.46 10.26 ;
            RECT 99.25 10.88 99.46 13.22 ;
            RECT 99.25 14.28 99.46 16.62 ;
            RECT 99.25 26.08 99.46 28.41 ;
            RECT 99.25 29.03 99.46 31.36 ;
            RECT 99.25 31.98 99.46 34.31 ;
            RECT 99.25 34.93 99.46 36.82 ;
            RECT 99.25 37.88 99.46 40.21 ;
            RECT 99.285 22.25 99.635 22.51 ;
            RECT 99.33 22.25 99.59 22.54 ;
            RECT 99.375 25.2 99.635 25.49 ;
            RECT 99.61 17.68 99.82 22.07 ;
            RECT 99.76 0.68 99.97 3.02 ;
            RECT 99.76 4.08 99.97 6.42 ;
            RECT 99.76 7.48 99.97 9.82 ;
            RECT 99.76 10.88 99.97 13.22 ;
            RECT 99.76 14.28 99.97 16.62 ;
            RECT 99.76 26.08 99.97 27.97 ;
            RECT 99.76 29.03 99.97 30.92 ;
            RECT 99.76 31.98 99.97 33.87 ;
            RECT 99.76 34.93 99.97 36.82 ;
            RECT 99.76 37.88 99.97 39.77 ;
            RECT 100.12 17.68 100.33 22.07 ;
            RECT 100.165 3.2 109.945 3.46 ;
            RECT 100.165 6.6 109.945 6.86 ;
            RECT 100.165 10 109.945 10.26 ;
            RECT 100.165 13.4 109.945 13.66 ;
            RECT 100.165 16.8 109.945 17.06 ;
            RECT 100.165 28.15 110.35 28.41 ;
            RECT 100.165 31.1 110.35 31.36 ;
            RECT 100.165 34.05 109.945 34.31 ;
            RECT 100.165 37 109.945 37.26 ;
            RECT 100.165 39.95 110.35 40.21 ;
            RECT 100.305 22.25 100.655 22.51 ;
            RECT 100.35 22.25 100.61 22.54 ;
            RECT 100.63 17.68 100.84 22.07 ;
            RECT 101.14 17.68 101.35 22.07 ;
            RECT 101.325 22.25 101.675 22.51 ;
            RECT 101.37 22.25 101.63 22.54 ;
            RECT 101.59 23.13 101.8 25.02 ;
            RECT 101.65 17.68 101.86 22.07 ;
            RECT 102.16 17.68 102.37 22.07 ;
            RECT 102.345 22.25 102.695 22.51 ;
            RECT 102.39 22.25 102.65 22.54 ;
            RECT 102.67 17.68 102.88 22.07 ;
            RECT 103.18 17.68 103.39 22.07 ;
            RECT 103.365 22.25 103.715 22.51 ;
            RECT 103.41 22.25 103.67 22.54 ;
            RECT 103.69 17.68 103.9 22.07 ;
            RECT 104.2 17.68 104.41 22.07 ;
            RECT 104.385 22.25 104.735 22.51 ;
            RECT 104.43 22.25 104.69 22.54 ;
            RECT 104.71 17.68 104.92 22.07 ;
            RECT 104.925 3.2 105.185 3.49 ;
            RECT 104.925 6.6 105.185 7.3 ;
            RECT 104.925 10 105.185 10.7 ;
            RECT 104.925 13.4 105.185 14.1 ;
            RECT 104.925 16.8 105.185 17.5 ;
            RECT 104.925 34.05 105.185 34.34 ;
            RECT 104.925 37 105.185 37.29 ;
            RECT 105.22 17.68 105.43 22.07 ;
            RECT 105.405 22.25 105.755 22.51 ;
            RECT 105.45 22.25 105.71 22.54 ;
            RECT 105.73 17.68 105.94 22.07 ;
            RECT 106.24 17.68 106.45 22.07 ;
            RECT 106.425 22.25 106.775 22.51 ;
            RECT 106.47 22.25 106.73 22.54 ;
            RECT 106.75 17.68 106.96 22.07 ;
            RECT 107.26 17.68 107.47 22.07 ;
            RECT 107.445 22.25 107.795 22.51 ;
            RECT 107.49 22.25 107.75 22.54 ;
            RECT 107.77 17.68 107.98 22.07 ;
            RECT 108.28 17.68 108.49 22.07 ;
            RECT 108.465 22.25 108.815 22.51 ;
            RECT 108.51 22.25 108.77 22.54 ;
            RECT 108.79 17.68 109 22.07 ;
            RECT 109.3 17.68 109.51 22.07 ;
            RECT 109.705 22.25 119.89 22.51 ;
            RECT 110.14 0.68 110.35 3.02 ;
            RECT 110.14 4.08 110.35 6.42 ;
            RECT 110.14 7.48 110.35 9.82 ;
            RECT 110.14 10.88 110.35 13.22 ;
            RECT 110.14 14.28 110.35 16.62 ;
            RECT 110.14 26.08 110.35 28.41 ;
            RECT 110.14 29.03 110.35 31.36 ;
            RECT 110.14 31.98 110.35 33.87 ;
            RECT 110.14 34.93 110.35 36.82 ;
            RECT 110.14 37.88 110.35 40.21 ;
            RECT 110.65 0.68 110.86 3.02 ;
            RECT 110.65 4.08 110.86 6.42 ;
            RECT 110.65 7.48 110.86 9.82 ;
            RECT 110.65 10.88 110.86 13.22 ;
            RECT 110.65 14.28 110.86 16.62 ;
            RECT 110.65 26.08 110.86 27.97 ;
            RECT 110.65 29.03 110.86 30.92 ;
            RECT 110.65 31.98 110.86 33.87 ;
            RECT 110.65 34.93 110.86 36.82 ;
            RECT 110.65 37.88 110.86 39.77 ;
            RECT 111.055 3.2 120.835 3.46 ;
            RECT 111.055 6.6 120.835 6.86 ;
            RECT 111.055 10 120.835 10.26 ;
            RECT 111.055 13.4 120.835 13.66 ;
            RECT 111.055 16.8 120.835 17.06 ;
            RECT 111.055 28.15 121.24 28.41 ;
            RECT 111.055 31.1 121.24 31.36 ;
            RECT 111.055 34.05 120.835 34.31 ;
            RECT 111.055 37 120.835 37.26 ;
            RECT 111.055 39.95 121.24 40.21 ;
            RECT 114.465 22.25 114.725 22.95 ;
            RECT 115.815 3.2 116.075 3.49 ;
            RECT 115.815 6.6 116.075 7.3 ;
            RECT 115.815 10 116.075 10.7 ;
            RECT 115.815 13.4 116.075 14.1 ;
            RECT 115.815 16.8 116.075 17.5 ;
            RECT 115.815 34.05 116.075 34.75 ;
            RECT 115.815 37 116.075 37.29 ;
            RECT 119.68 17.68 119.89 22.51 ;
            RECT 120.19 17.68 120.4 22.07 ;
            RECT 120.595 22.25 130.375 22.51 ;
            RECT 121.03 0.68 121.24 3.02 ;
            RECT 121.03 4.08 121.24 6.42 ;
            RECT 121.03 7.48 121.24 9.82 ;
            RECT 121.03 10.88 121.24 13.22 ;
            RECT 121.03 14.28 121.24 16.62 ;
            RECT 121.03 26.08 121.24 28.41 ;
            RECT 121.03 29.03 121.24 31.36 ;
            RECT 121.03 31.98 121.24 33.87 ;
            RECT 121.03 34.93 121.24 36.82 ;
            RECT 121.03 37.88 121.24 40.21 ;
            RECT 121.54 0.68 121.75 3.02 ;
            RECT 121.54 4.08 121.75 6.42 ;
            RECT 121.54 7.48 121.75 9.82 ;
            RECT 121.54 10.88 121.75 13.22 ;
            RECT 121.54 14.28 121.75 16.62 ;
            RECT 121.54 26.08 121.75 27.97 ;
            RECT 121.54 29.03 121.75 30.92 ;
            RECT 121.54 31.98 121.75 33.87 ;
            RECT 121.54 34.93 121.75 36.82 ;
            RECT 121.54 37.88 121.75 39.77 ;
            RECT 121.945 3.2 131.725 3.46 ;
            RECT 121.945 6.6 131.725 6.86 ;
            RECT 121.945 10 131.725 10.26 ;
            RECT 121.945 13.4 131.725 13.66 ;
            RECT 121.945 16.8 131.725 17.06 ;
            RECT 121.945 28.15 131.725 28.41 ;
            RECT 121.945 31.1 132.13 31.36 ;
            RECT 121.945 34.05 132.13 34.31 ;
            RECT 121.945 37 131.725 37.26 ;
            RECT 121.945 39.95 132.13 40.21 ;
            RECT 125.355 22.25 125.615 22.95 ;
            RECT 126.705 3.2 126.965 3.9 ;
            RECT 126.705 6.6 126.965 7.3 ;
            RECT 126.705 10 126.965 10.29 ;
            RECT 126.705 13.4 126.965 14.1 ;
            RECT 126.705 16.8 126.965 17.5 ;
            RECT 126.705 28.15 126.965 28.44 ;
            RECT 126.705 37 126.965 37.29 ;
            RECT 130.57 17.68 130.78 22.07 ;
            RECT 131.92 0.68 132.13 3.02 ;
            RECT 131.92 4.08 132.13 6.42 ;
            RECT 131.92 7.48 132.13 9.82 ;
            RECT 131.92 10.88 132.13 13.22 ;
            RECT 131.92 14.28 132.13 16.62 ;
            RECT 131.92 26.08 132.13 27.97 ;
            RECT 131.92 29.03 132.13 31.36 ;
            RECT 131.92 31.98 132.13 34.31 ;
            RECT 131.92 34.93 132.13 36.82 ;
            RECT 131.92 37.88 132.13 40.21 ;
            RECT 132.43 0.68 132.64 3.46 ;
            RECT 132.43 3.2 143.02 3.46 ;
            RECT 132.43 4.08 132.64 6.86 ;
            RECT 132.43 6.6 143.02 6.86 ;
            RECT 132.43 7.48 132.64 10.26 ;
            RECT 132.43 10 143.02 10.26 ;
            RECT 132.43 10.88 132.64 13.66 ;
            RECT 132.43 13.4 143.02 13.66 ;
            RECT 132.43 14.28 132.64 17.06 ;
            RECT 132.43 16.8 143.02 17.06 ;
            RECT 132.43 26.08 132.64 28.41 ;
            RECT 132.43 28.15 143.02 28.41 ;
            RECT 132.43 29.03 132.64 31.36 ;
            RECT 132.43 31.1 143.02 31.36 ;
            RECT 132.43 31.98 132.64 34.31 ;
            RECT 132.43 34.05 143.02 34.31 ;
            RECT 132.43 34.93 132.64 37.26 ;
            RECT 132.43 37 143.02 37.26 ;
            RECT 132.43 37.88 132.64 40.21 ;
            RECT 132.43 39.95 143.02 40.21 ;
            RECT 142.81 0.68 143.02 3.46 ;
            RECT 142.81 4.08 143.02 6.86 ;
            RECT 142.81 7.48 143.02 10.26 ;
            RECT 142.81 10.88 143.02 13.66 ;
            RECT 142.81 14.28 143.02 17.06 ;
            RECT 142.81 26.08 143.02 28.41 ;
            RECT 142.81 29.03 143.02 31.36 ;
            RECT 142.81 31.98 143.02 34.31 ;
            RECT 142.81 34.93 143.02 37.26 ;
            RECT 142.81 37.88 143.02 40.21 ;
            RECT 146.785 0.03 147.085 41.17 ;
        LAYER Metal2 ;
            RECT 0.035 17.725 120.44 17.925 ;
            RECT 0.035 26.125 132.68 26.325 ;
            RECT 0.035 29.075 132.68 29.275 ;
            RECT 0.035 32.025 132.68 32.225 ;
            RECT 0.035 34.975 132.68 35.175 ;
            RECT 0.035 37.925 132.68 38.125 ;
            RECT 0.33 0 0.53 15.345 ;
            RECT 0.33 15.145 147.08 15.345 ;
            RECT 0.74 0 0.94 14.935 ;
            RECT 0.74 1.135 121.28 1.335 ;
            RECT 0.74 4.535 132.17 4.735 ;
            RECT 0.74 7.935 132.17 8.135 ;
            RECT 0.74 11.335 55.94 11.535 ;
            RECT 0.74 14.735 132.17 14.935 ;
            RECT 1.15 0 1.35 0.925 ;
            RECT 1.15 0.725 147.08 0.925 ;
            RECT 1.15 1.545 1.35 4.325 ;
            RECT 1.15 1.545 147.08 1.745 ;
            RECT 1.15 4.125 147.08 4.325 ;
            RECT 1.15 4.945 1.35 7.725 ;
            RECT 1.15 4.945 147.08 5.145 ;
            RECT 1.15 7.525 147.08 7.725 ;
            RECT 1.15 8.345 1.35 11.125 ;
            RECT 1.15 8.345 147.08 8.545 ;
            RECT 1.15 10.925 147.08 11.125 ;
            RECT 1.15 11.745 1.35 14.525 ;
            RECT 1.15 11.745 147.08 11.945 ;
            RECT 1.15 14.325 147.08 14.525 ;
            RECT 1.71 23.175 92.06 23.375 ;
            RECT 1.81 22.295 8.615 22.495 ;
            RECT 2.22 18.135 7 18.335 ;
            RECT 2.63 22.705 5.725 22.905 ;
            RECT 3.24 18.545 5.98 18.745 ;
            RECT 3.75 18.955 76.05 19.155 ;
            RECT 3.9 25.245 59.51 25.445 ;
            RECT 5.5 34.095 105.2 34.295 ;
            RECT 5.91 19.365 88.3 19.565 ;
            RECT 7.8 18.135 8.52 18.335 ;
            RECT 7.96 32.435 110.39 32.635 ;
            RECT 8.58 18.545 143.96 18.745 ;
            RECT 9.19 22.295 15.995 22.495 ;
            RECT 9.6 18.135 14.38 18.335 ;
            RECT 10.01 22.705 13.105 22.905 ;
            RECT 10.62 19.775 13.36 19.975 ;
            RECT 12.6 1.955 143.55 2.155 ;
            RECT 12.6 5.355 143.96 5.555 ;
            RECT 12.6 8.755 145.6 8.955 ;
            RECT 12.6 12.155 145.6 12.355 ;
            RECT 12.6 15.555 143.96 15.755 ;
            RECT 12.88 34.505 116.09 34.705 ;
            RECT 15.18 18.135 15.9 18.335 ;
            RECT 15.34 32.845 121.28 33.045 ;
            RECT 16.57 22.295 23.375 22.495 ;
            RECT 16.98 18.135 21.76 18.335 ;
            RECT 17.39 22.705 20.485 22.905 ;
            RECT 17.79 3.245 144.37 3.445 ;
            RECT 17.79 6.645 145.19 6.845 ;
            RECT 17.79 10.045 146.01 10.245 ;
            RECT 17.79 13.445 146.01 13.645 ;
            RECT 17.79 16.845 145.19 17.045 ;
            RECT 17.79 31.145 50.75 31.345 ;
            RECT 17.79 39.995 20.55 40.195 ;
            RECT 18 19.775 20.74 19.975 ;
            RECT 20.26 28.195 126.98 28.395 ;
            RECT 20.26 37.045 126.98 37.245 ;
            RECT 22.56 18.135 23.28 18.335 ;
            RECT 22.635 38.335 23.355 38.535 ;
            RECT 22.72 26.535 132.17 26.735 ;
            RECT 22.72 29.485 55.94 29.685 ;
            RECT 22.72 35.385 132.17 35.585 ;
            RECT 22.98 5.765 144.78 5.965 ;
            RECT 22.98 15.965 144.78 16.165 ;
            RECT 22.98 26.945 121.28 27.145 ;
            RECT 22.98 33.255 132.17 33.455 ;
            RECT 22.98 35.795 25.47 35.995 ;
            RECT 23.49 9.165 146.42 9.365 ;
            RECT 23.49 16.375 143.55 16.575 ;
            RECT 23.95 22.295 45.045 22.495 ;
            RECT 24.36 18.135 29.14 18.335 ;
            RECT 24.77 22.705 33.205 22.905 ;
            RECT 25.18 19.775 45.3 19.975 ;
            RECT 25.18 29.895 132.17 30.095 ;
            RECT 26.16 23.585 97.46 23.785 ;
            RECT 28.68 10.455 146.83 10.655 ;
            RECT 28.68 17.255 144.37 17.455 ;
            RECT 30.21 18.135 144.78 18.335 ;
            RECT 30.72 20.185 146.83 20.385 ;
            RECT 33.87 35.795 88.61 35.995 ;
            RECT 33.87 38.335 132.17 38.535 ;
            RECT 39.06 20.595 146.42 20.795 ;
            RECT 45.68 22.295 71.815 22.495 ;
            RECT 46.03 19.775 50.81 19.975 ;
            RECT 46.5 22.705 54.875 22.905 ;
            RECT 47.05 21.005 72.07 21.205 ;
            RECT 52.39 19.775 146.01 19.975 ;
            RECT 56.16 12.565 143.96 12.765 ;
            RECT 59.21 36.205 77.72 36.405 ;
            RECT 60.73 21.415 145.6 21.615 ;
            RECT 61.35 13.855 145.19 14.055 ;
            RECT 64.11 25.245 99.65 25.445 ;
            RECT 66.18 29.485 121.28 29.685 ;
            RECT 66.3 23.995 101.84 24.195 ;
            RECT 66.54 12.975 144.78 13.175 ;
            RECT 69 25.655 143.96 25.855 ;
            RECT 71.19 24.405 145.19 24.605 ;
            RECT 71.865 37.455 72.585 37.655 ;
            RECT 72.33 22.295 108.785 22.495 ;
            RECT 72.8 21.005 77.58 21.205 ;
            RECT 73.56 22.705 81.645 22.905 ;
            RECT 73.82 21.825 109.04 22.025 ;
            RECT 79.16 18.955 144.37 19.155 ;
            RECT 87.5 21.005 143.55 21.205 ;
            RECT 88.83 6.175 145.6 6.375 ;
            RECT 94.02 7.055 146.01 7.255 ;
            RECT 101.44 22.705 125.63 22.905 ;
            RECT 121.5 2.365 143.96 2.565 ;
            RECT 126.69 3.655 145.19 3.855 ;
            RECT 130.53 17.725 145.19 17.925 ;
            RECT 131.88 2.775 144.78 2.975 ;
        LAYER Metal3 ;
            RECT 0.33 0 1.35 15.345 ;
            RECT 0.33 0.725 121.28 1.745 ;
            RECT 0.33 4.125 132.17 5.145 ;
            RECT 0.33 7.525 132.17 8.545 ;
            RECT 0.33 10.925 55.94 11.945 ;
            RECT 0.33 14.325 132.17 15.345 ;
            RECT 1.855 22.25 2.055 41.2 ;
            RECT 2.675 18.09 2.875 22.95 ;
            RECT 5.545 18.5 5.745 34.34 ;
            RECT 5.955 19.32 6.155 41.2 ;
            RECT 8.005 18.09 8.205 32.68 ;
            RECT 9.235 22.25 9.435 41.2 ;
            RECT 10.055 18.09 10.255 22.95 ;
            RECT 12.925 19.73 13.125 34.75 ;
            RECT 15.385 18.09 15.585 33.09 ;
            RECT 16.615 22.25 16.815 41.2 ;
            RECT 17.435 18.09 17.635 22.95 ;
            RECT 20.305 19.73 20.505 40.24 ;
            RECT 22.765 18.09 22.965 38.58 ;
            RECT 23.995 22.25 24.195 41.2 ;
            RECT 24.815 18.09 25.015 22.95 ;
            RECT 25.225 19.73 25.425 36.04 ;
            RECT 45.725 22.25 45.925 41.2 ;
            RECT 46.545 19.73 46.745 22.95 ;
            RECT 59.255 25.2 59.455 36.45 ;
            RECT 66.225 20.96 66.425 36.04 ;
            RECT 71.965 18.91 72.165 37.7 ;
            RECT 72.375 22.25 72.575 41.2 ;
            RECT 73.605 20.96 73.805 22.95 ;
            RECT 74.015 21.78 74.215 38.58 ;
            RECT 101.485 22.66 101.685 24.24 ;
            RECT 143.305 1.91 143.505 21.25 ;
            RECT 143.715 2.32 143.915 25.9 ;
            RECT 144.125 3.2 144.325 19.2 ;
            RECT 144.535 0 144.735 18.38 ;
            RECT 144.945 3.61 145.145 24.65 ;
            RECT 145.355 6.13 145.555 21.66 ;
            RECT 145.765 7.01 145.965 20.02 ;
            RECT 146.175 9.12 146.375 20.84 ;
            RECT 146.585 10.41 146.785 20.43 ;
        LAYER Metal4 ;
            RECT 144.445 10.76 144.825 11.14 ;
            RECT 144.855 12.2 145.235 12.58 ;
        LAYER Metal5 ;
            RECT 124.58 10.85 144.08 30.35 ;
            RECT 143.88 10.85 144.635 11.05 ;
            RECT 144.445 10.76 144.825 11.14 ;
            RECT 144.735 12.08 145.355 12.7 ;
        LAYER TopMetal1 ;
            RECT 125.3 11.57 143.36 29.63 ;
            RECT 141.72 11.57 145.045 13.21 ;
            RECT 144.225 11.57 145.865 13.21 ;
    END
END pcma
END LIBRARY

