# Fixture for char/liberty.py until gen/ writes build/lef/bx_tap.lef: size only.
VERSION 5.8 ;
MACRO bx_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SITE bx336_site ;
END bx_tap
END LIBRARY
