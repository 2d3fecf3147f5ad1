* Controller target: 16 MHz periods over eight replica periods, set from the typical-corner ratio of replica frequency to edge
.param trim_target=487
