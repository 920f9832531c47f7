* ----------------------------------------------------------------------------
* serialiser_words.inc    word sources for the serialiser testbench
* ----------------------------------------------------------------------------
* written by tools/serialiser_words.py

Vw0 sw0 0 PWL(0 0 24.090n {0*vdd} 24.130n {1*vdd} 27.290n {1*vdd} 27.330n {0*vdd} 30.490n {0*vdd} 30.530n {1*vdd} 33.690n {1*vdd} 33.730n {0*vdd} 43.290n {0*vdd} 43.330n {1*vdd} 56.090n {1*vdd} 56.130n {0*vdd} 62.490n {0*vdd} 62.530n {1*vdd} 65.690n {1*vdd} 65.730n {0*vdd})
Rw0 sw0 w0 200
Vw1 sw1 0 PWL(0 0 24.090n {0*vdd} 24.130n {1*vdd} 27.290n {1*vdd} 27.330n {0*vdd} 30.490n {0*vdd} 30.530n {1*vdd} 36.890n {1*vdd} 36.930n {0*vdd} 43.290n {0*vdd} 43.330n {1*vdd} 52.890n {1*vdd} 52.930n {0*vdd} 56.090n {0*vdd} 56.130n {1*vdd} 59.290n {1*vdd} 59.330n {0*vdd} 62.490n {0*vdd} 62.530n {1*vdd} 65.690n {1*vdd} 65.730n {0*vdd})
Rw1 sw1 w1 200
Vw2 sw2 0 PWL(0 0 20.890n {0*vdd} 20.930n {1*vdd} 36.890n {1*vdd} 36.930n {0*vdd} 40.090n {0*vdd} 40.130n {1*vdd} 43.290n {1*vdd} 43.330n {0*vdd} 56.090n {0*vdd} 56.130n {1*vdd} 65.690n {1*vdd} 65.730n {0*vdd})
Rw2 sw2 w2 200
Vw3 sw3 0 PWL(0 0 24.090n {0*vdd} 24.130n {1*vdd} 27.290n {1*vdd} 27.330n {0*vdd} 33.690n {0*vdd} 33.730n {1*vdd} 36.890n {1*vdd} 36.930n {0*vdd} 43.290n {0*vdd} 43.330n {1*vdd} 49.690n {1*vdd} 49.730n {0*vdd} 52.890n {0*vdd} 52.930n {1*vdd} 59.290n {1*vdd} 59.330n {0*vdd} 62.490n {0*vdd} 62.530n {1*vdd} 65.690n {1*vdd} 65.730n {0*vdd})
Rw3 sw3 w3 200
Vw4 sw4 0 PWL(0 0 17.690n {0*vdd} 17.730n {1*vdd} 24.090n {1*vdd} 24.130n {0*vdd} 27.290n {0*vdd} 27.330n {1*vdd} 40.090n {1*vdd} 40.130n {0*vdd} 43.290n {0*vdd} 43.330n {1*vdd} 49.690n {1*vdd} 49.730n {0*vdd} 59.290n {0*vdd} 59.330n {1*vdd} 65.690n {1*vdd} 65.730n {0*vdd})
Rw4 sw4 w4 200
Vw5 sw5 0 PWL(0 0 8.090n {0*vdd} 8.130n {1*vdd} 11.290n {1*vdd} 11.330n {0*vdd} 17.690n {0*vdd} 17.730n {1*vdd} 20.890n {1*vdd} 20.930n {0*vdd} 27.290n {0*vdd} 27.330n {1*vdd} 30.490n {1*vdd} 30.530n {0*vdd} 33.690n {0*vdd} 33.730n {1*vdd} 43.290n {1*vdd} 43.330n {0*vdd} 46.490n {0*vdd} 46.530n {1*vdd} 56.090n {1*vdd} 56.130n {0*vdd} 62.490n {0*vdd} 62.530n {1*vdd} 65.690n {1*vdd} 65.730n {0*vdd})
Rw5 sw5 w5 200
Vw6 sw6 0 PWL(0 0 14.490n {0*vdd} 14.530n {1*vdd} 17.690n {1*vdd} 17.730n {0*vdd} 24.090n {0*vdd} 24.130n {1*vdd} 27.290n {1*vdd} 27.330n {0*vdd} 30.490n {0*vdd} 30.530n {1*vdd} 33.690n {1*vdd} 33.730n {0*vdd} 36.890n {0*vdd} 36.930n {1*vdd} 40.090n {1*vdd} 40.130n {0*vdd} 43.290n {0*vdd} 43.330n {1*vdd} 65.690n {1*vdd} 65.730n {0*vdd})
Rw6 sw6 w6 200
Vw7 sw7 0 PWL(0 0 33.690n {0*vdd} 33.730n {1*vdd} 36.890n {1*vdd} 36.930n {0*vdd} 52.890n {0*vdd} 52.930n {1*vdd} 59.290n {1*vdd} 59.330n {0*vdd})
Rw7 sw7 w7 200
