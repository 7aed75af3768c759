eupra model: held-mixer tia, if tone into the ota inputs for its describing gain
.include $ROOT/cells/eupra.spice
.include $ROOT/benches/drive.sp
.include $ROOT/benches/model_held.sp

* if tone for the describing function, each amplitude step on a zero crossing of the tone
vamplitude amplitude 0 pwl(0 20u 1.22449u 20u 1.22549u 26.28u 2.44898u 26.28u 2.44998u 34.52u
+ 3.67347u 34.52u 3.67447u 45.36u 4.89796u 45.36u 4.89896u 59.59u 6.12245u 59.59u 6.12345u 78.3u
+ 7.34694u 78.3u 7.34794u 102.9u 8.57143u 102.9u 8.57243u 135.2u 9.79592u 135.2u 9.79692u 177.6u
+ 11.0204u 177.6u 11.0214u 233.3u 12.2449u 233.3u 12.2459u 306.5u 13.4694u 306.5u 13.4704u 402.7u
+ 14.6939u 402.7u 14.6949u 529.1u 15.9184u 529.1u 15.9194u 695.2u 17.1429u 695.2u 17.1439u 913.4u
+ 18.3673u 913.4u 18.3683u 1200u 19.5918u 1200u)
btone bbn bbp i = v(amplitude) * sin(2 * pi * 2.45e6 * time)

.control
set num_threads=1
option klu
save all

* if tone at sixteen amplitudes, three periods each; the bench reads the last two of each
tran 5n 19.592u
linearize v(if_p) v(if_n) v(amplitude)
let v_out = v(if_p) - v(if_n)
wrdata model_tia_tone.dat v_out v(amplitude)
.endc
.end
