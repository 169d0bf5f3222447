* Core start values

* Guesses for nodes a and b and the emitter node e24, following the temperature as the
* typical operating point does. A deck sets celsius from $temp and resets before its first
* analysis, since a guess 60 mV from node a lost the operating point of the extracted core
* at the slow corner.
.param celsius=27
.param core_guess={0.688-0.00125*(celsius-27)}
.param e24_guess={0.0837*(celsius+273.15)/300.15}
