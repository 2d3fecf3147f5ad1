* Search at 27 C whatever the row's temperature
.control
option temp=27
echo "searching at 27 C"
.endc
