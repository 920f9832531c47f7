* ----------------------------------------------------------------------------
* serialiser_words.inc    word sources for the serialiser testbench
* ----------------------------------------------------------------------------
* written by tools/serialiser_words.py

Vw0 sw0 0 PWL(0 0 24.890n {0*vdd} 24.930n {1*vdd} 28.090n {1*vdd} 28.130n {0*vdd} 31.290n {0*vdd} 31.330n {1*vdd} 34.490n {1*vdd} 34.530n {0*vdd} 44.090n {0*vdd} 44.130n {1*vdd} 56.890n {1*vdd} 56.930n {0*vdd} 63.290n {0*vdd} 63.330n {1*vdd} 66.490n {1*vdd} 66.530n {0*vdd})
Rw0 sw0 w0 200
Vw1 sw1 0 PWL(0 0 24.890n {0*vdd} 24.930n {1*vdd} 28.090n {1*vdd} 28.130n {0*vdd} 31.290n {0*vdd} 31.330n {1*vdd} 37.690n {1*vdd} 37.730n {0*vdd} 44.090n {0*vdd} 44.130n {1*vdd} 53.690n {1*vdd} 53.730n {0*vdd} 56.890n {0*vdd} 56.930n {1*vdd} 60.090n {1*vdd} 60.130n {0*vdd} 63.290n {0*vdd} 63.330n {1*vdd} 66.490n {1*vdd} 66.530n {0*vdd})
Rw1 sw1 w1 200
Vw2 sw2 0 PWL(0 0 21.690n {0*vdd} 21.730n {1*vdd} 37.690n {1*vdd} 37.730n {0*vdd} 40.890n {0*vdd} 40.930n {1*vdd} 44.090n {1*vdd} 44.130n {0*vdd} 56.890n {0*vdd} 56.930n {1*vdd} 66.490n {1*vdd} 66.530n {0*vdd})
Rw2 sw2 w2 200
Vw3 sw3 0 PWL(0 0 24.890n {0*vdd} 24.930n {1*vdd} 28.090n {1*vdd} 28.130n {0*vdd} 34.490n {0*vdd} 34.530n {1*vdd} 37.690n {1*vdd} 37.730n {0*vdd} 44.090n {0*vdd} 44.130n {1*vdd} 50.490n {1*vdd} 50.530n {0*vdd} 53.690n {0*vdd} 53.730n {1*vdd} 60.090n {1*vdd} 60.130n {0*vdd} 63.290n {0*vdd} 63.330n {1*vdd} 66.490n {1*vdd} 66.530n {0*vdd})
Rw3 sw3 w3 200
Vw4 sw4 0 PWL(0 0 18.490n {0*vdd} 18.530n {1*vdd} 24.890n {1*vdd} 24.930n {0*vdd} 28.090n {0*vdd} 28.130n {1*vdd} 40.890n {1*vdd} 40.930n {0*vdd} 44.090n {0*vdd} 44.130n {1*vdd} 50.490n {1*vdd} 50.530n {0*vdd} 60.090n {0*vdd} 60.130n {1*vdd} 66.490n {1*vdd} 66.530n {0*vdd})
Rw4 sw4 w4 200
Vw5 sw5 0 PWL(0 0 8.890n {0*vdd} 8.930n {1*vdd} 12.090n {1*vdd} 12.130n {0*vdd} 18.490n {0*vdd} 18.530n {1*vdd} 21.690n {1*vdd} 21.730n {0*vdd} 28.090n {0*vdd} 28.130n {1*vdd} 31.290n {1*vdd} 31.330n {0*vdd} 34.490n {0*vdd} 34.530n {1*vdd} 44.090n {1*vdd} 44.130n {0*vdd} 47.290n {0*vdd} 47.330n {1*vdd} 56.890n {1*vdd} 56.930n {0*vdd} 63.290n {0*vdd} 63.330n {1*vdd} 66.490n {1*vdd} 66.530n {0*vdd})
Rw5 sw5 w5 200
Vw6 sw6 0 PWL(0 0 15.290n {0*vdd} 15.330n {1*vdd} 18.490n {1*vdd} 18.530n {0*vdd} 24.890n {0*vdd} 24.930n {1*vdd} 28.090n {1*vdd} 28.130n {0*vdd} 31.290n {0*vdd} 31.330n {1*vdd} 34.490n {1*vdd} 34.530n {0*vdd} 37.690n {0*vdd} 37.730n {1*vdd} 40.890n {1*vdd} 40.930n {0*vdd} 44.090n {0*vdd} 44.130n {1*vdd} 66.490n {1*vdd} 66.530n {0*vdd})
Rw6 sw6 w6 200
Vw7 sw7 0 PWL(0 0 34.490n {0*vdd} 34.530n {1*vdd} 37.690n {1*vdd} 37.730n {0*vdd} 53.690n {0*vdd} 53.730n {1*vdd} 60.090n {1*vdd} 60.130n {0*vdd})
Rw7 sw7 w7 200
