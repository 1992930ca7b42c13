VERSION 5.8 ;

MACRO GOOD_CASE
  CLASS CORE ;
  SIZE 0.54 BY 0.27 ;
END GOOD_CASE

MACRO NOBY_CASE
  CLASS CORE ;
  SIZE 0.54 0.27 ;
END NOBY_CASE

MACRO WORD_CASE
  CLASS CORE ;
  SIZE wide BY 0.27 ;
END WORD_CASE

MACRO NOSIZE_CASE
  CLASS CORE ;
END NOSIZE_CASE

END LIBRARY
