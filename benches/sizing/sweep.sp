* the Wn and Wp sweep of the flavour decks

.control
set num_threads=1
foreach wn_point 0.50 0.52 0.42
  foreach wp_point 0.84 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3 3.4 3.5 3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3 4.4 4.5 4.6 4.7 4.8 4.9 5.0
    alterparam wn=$wn_point
    alterparam wp=$wp_point
    reset
    destroy all
    echo "point wn=$wn_point wp=$wp_point"
    tran 1p 2.2n
  end
end
echo "sizing sweep complete"

* quit here, or batch mode measures the last point a second time after the sentinel
quit
.endc
